# ============================================================================
# cases.py  logic bench cases, cocotb
# ============================================================================
import ctypes
import json
import os
import pathlib

import cocotb
import numpy as np
from cocotb.task import bridge, resume
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import measure
import plant_hook
import regmap
from model import loop as model_loop
from model import plant

ROOT    = pathlib.Path(__file__).resolve().parent.parent.parent
WORK    = pathlib.Path(os.environ.get("LOGIC_WORK", "."))
RESULTS = pathlib.Path(os.environ.get("LOGIC_RESULTS", WORK / "results.jsonl"))
LIBC    = pathlib.Path(os.environ.get("LOGIC_LIBC", ROOT / "build" / "c" / "libbringup.so"))
TABLE   = WORK / "dco_table.hex"
PLANT   = os.environ["LOGIC_PLANT"]          # corner whose measured figures make the plant
FIGURES = plant.figures(PLANT)

LOCK_PS      = 20.0         # phase error held in lock
LOCK_US      = 15.0         # cold start to lock
HOLD_CYCLES  = 64
POLLS        = 6000         # STATUS reads the bring-up code may spend
GAIN_TOL     = 0.05


MV = regmap.header_values()


def report(name, ok, detail):
    with open(RESULTS, "a") as f:
        f.write(json.dumps({"case": name, "ok": bool(ok), "detail": detail}) + "\n")
    cocotb.log.info(f"case {name}: {'pass' if ok else 'fail'} ({detail})")


def case(name):
    """A cocotb test that always leaves a result line, even when its body raises."""
    def wrap(body):
        async def run(dut):
            try:
                ok, detail = await body(dut)
            except Exception as exc:
                ok, detail = False, f"{type(exc).__name__}: {exc}"
            report(name, ok, detail)
            assert ok, detail
        run.__name__ = name
        run.__qualname__ = name
        return cocotb.test()(run)
    return wrap


def unknown(value):
    return any(ch in "xXzZ" for ch in str(value))


# ============================================================================
# bench handle
# ============================================================================

class Bench:
    def __init__(self, dut, seed=1):
        self.dut = dut
        self.rng = np.random.default_rng(seed)
        self.dco = plant_hook.dco(PLANT)
        self.temp_c = plant_hook.T_NOMINAL
        self.phases = []
        self.watcher = None
        self.restart_fell = None

    # ---- inputs -------------------------------------------------------------
    def idle_inputs(self):
        d = self.dut
        d.reg_addr.value = MV["REG_STATUS"]
        d.reg_wdata.value = 0
        d.reg_we.value = 0
        d.div_stop.value = 0
        d.rings_stuck.value = 0
        d.rings_endless.value = 0
        d.restart_phase.value = 0
        d.ref_delay_fs.value = 0
        # preset loop of IDLE, at adpll_cosim's default gains
        d.band_in.value = FIGURES["band"]
        d.integ_preset.value = int(round(FIGURES["fine"] * 256))
        d.alpha_m.value = 115
        d.alpha_s.value = 8
        d.beta_m.value = 219
        d.beta_s.value = 15
        d.sign_step.value = 0
        d.tf_over_r.value = int(round(FIGURES["tf_over_r"] * 256))
        d.narrow.value = 0
        d.nsel_in.value = 2
        d.tc_in.value = 32

    def set_temperature(self, temp_c):
        self.temp_c = temp_c
        self.dut.drift_ppb.value = plant_hook.drift_ppb(self.dco, temp_c)

    async def reset(self, dco=None, temp_c=None, stuck=False, endless=False, cycles=4, seed=None):
        if seed is not None:
            self.rng = np.random.default_rng(seed)
        self.dco = dco if dco is not None else plant_hook.dco(PLANT)
        self.idle_inputs()
        self.set_temperature(plant_hook.T_NOMINAL if temp_c is None else temp_c)
        self.dut.rings_stuck.value = int(stuck)
        self.dut.rings_endless.value = int(endless)
        plant_hook.write_table(TABLE, self.dco)
        self.dut.load.value = 0 if str(self.dut.load.value) == "1" else 1
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await RisingEdge(self.dut.ref_clk)
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 1
        if self.watcher is None:
            self.watcher = cocotb.start_soon(self.restart_phases())

    async def restart_phases(self):
        """A fresh divide-by-4 phase, from the seeded generator, for every restart."""
        cocotb.start_soon(self.restart_falls())
        while True:
            await RisingEdge(self.dut.restart)
            # a rise at the instant of a fall ends a zero-width handover, not a new restart
            if get_sim_time("fs") == self.restart_fell:
                continue
            phase = plant.restart_phase(self.rng) / plant.DIV4
            self.phases.append(phase)
            self.dut.restart_phase.value = min(int(phase * 65536), 65535)

    async def restart_falls(self):
        while True:
            await FallingEdge(self.dut.restart)
            self.restart_fell = get_sim_time("fs")

    def cycle(self):
        return int(self.dut.cycles.value)

    async def wait_cycles(self, n):
        for _ in range(n):
            await RisingEdge(self.dut.ref_clk)
        await Timer(6, "ns")

    # ---- register bus -------------------------------------------------------
    async def write(self, addr, data):
        await FallingEdge(self.dut.ref_clk)
        self.dut.reg_addr.value = addr
        self.dut.reg_wdata.value = data & 0xFFFF
        self.dut.reg_we.value = 1
        await RisingEdge(self.dut.ref_clk)
        await Timer(1, "ns")
        self.dut.reg_we.value = 0
        self.dut.reg_addr.value = MV["REG_STATUS"]

    async def read(self, addr):
        await FallingEdge(self.dut.ref_clk)
        self.dut.reg_addr.value = addr
        await Timer(1, "ns")
        value = self.dut.reg_rdata.value
        self.dut.reg_addr.value = MV["REG_STATUS"]
        if unknown(value):
            raise ValueError(f"register 0x{addr:x} reads {value}")
        return int(value)

    def status(self):
        """STATUS as the bus shows it while idle."""
        return int(self.dut.reg_rdata.value)

    async def start(self, n=32, narrow=True, relock=True, track=True):
        ctrl = MV["CTRL_START"] | (nsel_of(n) << MV["CTRL_NSEL_SHIFT"])
        ctrl |= (MV["CTRL_NARROW_EN"] if narrow else 0) | (MV["CTRL_RELOCK"] if relock else 0)
        ctrl |= MV["CTRL_TRACK"] if track else 0
        await self.write(MV["REG_STATUS"], MV["STATUS_STICKY"])
        await self.write(MV["REG_CTRL"], ctrl)

    # ---- C bring-up ---------------------------------------------------------
    async def run_c(self, function, *args):
        lib = ctypes.CDLL(str(LIBC))
        lib.mv_message.restype = ctypes.c_char_p
        read_type = ctypes.CFUNCTYPE(ctypes.c_uint16, ctypes.c_uint8)
        write_type = ctypes.CFUNCTYPE(None, ctypes.c_uint8, ctypes.c_uint16)
        read_blocking = resume(self.read)
        write_blocking = resume(self.write)
        read_cb = read_type(lambda addr: read_blocking(addr))
        write_cb = write_type(lambda addr, data: write_blocking(addr, data))
        call = getattr(lib, function)

        def blocking():
            return call(read_cb, write_cb, *args)
        rc = await bridge(blocking)()
        return rc, lib.mv_message().decode()

    # ---- waiting and watching -----------------------------------------------
    async def sample(self):
        """One reference cycle: phase error (ps), locked, STATUS."""
        await RisingEdge(self.dut.ref_clk)
        await Timer(6, "ns")
        return self.dut.pe_fs.value.to_signed() / 1000.0, int(self.dut.locked.value), self.status()

    async def wait_lock(self, limit):
        """Cycles until LOCKED or ERROR, or None at the limit."""
        for k in range(limit):
            _, locked, status = await self.sample()
            if status & (MV["STATUS_LOCKED"] | MV["STATUS_ERROR"]):
                return k + 1, status
        return None, self.status()

    async def hold(self, cycles):
        """Phase errors over cycles, and whether locked stayed high."""
        pe = np.zeros(cycles)
        held = True
        for k in range(cycles):
            pe[k], locked, _ = await self.sample()
            held = held and locked == 1
        return pe, held


def nsel_of(n):
    """NSEL code of a division ratio."""
    return {v: k for k, v in plant.N_OF.items()}[n]


async def locked_start(bench, n=32, narrow=True, limit=6000):
    await bench.start(n, narrow=narrow)
    cycles, status = await bench.wait_lock(limit)
    if cycles is None or not status & MV["STATUS_LOCKED"]:
        raise RuntimeError(f"no lock in {limit} cycles, STATUS 0x{status:04x}")
    return cycles


# ============================================================================
# cases
# ============================================================================

OUTPUTS = ("band", "fine", "nsel", "restart", "ta_en", "tc", "cal", "chop", "rep_en", "locked", "e", "y",
           "laps_s", "laps_f", "lap_periods", "reg_rdata")
RESET_VALUES = {"REG_ID": MV["ID"], "REG_CTRL": 0x0078, "REG_STATUS": 0x0000, "REG_TDC_STEP": 0x0A00,
                "REG_LOCK_CFG": 0x1404}


@case("reset")
async def reset(dut):
    bench = Bench(dut)
    dut.rst_n.value = 0
    await bench.reset(cycles=4)
    bad = set()
    for _ in range(16):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        bad |= {name for name in OUTPUTS if unknown(getattr(dut, name).value)}
    if bad:
        return False, "unknown after reset: " + ", ".join(sorted(bad))
    return True, f"{len(OUTPUTS)} outputs known over the 16 cycles after reset"


@case("register_reset")
async def register_reset(dut):
    bench = Bench(dut)
    await bench.reset(cycles=4)
    wrong = []
    for name, expect in RESET_VALUES.items():
        got = await bench.read(MV[name])
        if got != expect:
            wrong.append(f"{name[4:]} 0x{got:04x}, map 0x{expect:04x}")
    for addr in range(16):
        await bench.read(addr)
    if wrong:
        return False, "reset values: " + "; ".join(wrong)
    return True, f"{len(RESET_VALUES)} reset values as the map, 16 addresses read without x or z"


async def cold_start(dut, n):
    bench = Bench(dut, seed=n)
    await bench.reset()
    t0 = bench.cycle()
    rc, message = await bench.run_c("mv_bringup", n, POLLS)
    lock_us = (bench.cycle() - t0) * plant.T_REF * 1e6
    if rc != MV["OK"]:
        return False, f"bring-up returned {rc}: {message}"
    pe, held = await bench.hold(HOLD_CYCLES)
    f_dco = int(dut.f_hz.value)
    worst = float(np.max(np.abs(pe)))
    ok = held and worst <= LOCK_PS and lock_us <= LOCK_US and abs(f_dco / (n * plant.F_REF) - 1) < 2e-3
    return ok, (f"{message}; lock {lock_us:.2f} us; |pe| max {worst:.1f} ps over {HOLD_CYCLES} cycles; "
                f"DCO {f_dco / 1e9:.4f} GHz; held {held}")


@case("cold_start_n24")
async def cold_start_n24(dut):
    return await cold_start(dut, 24)


@case("cold_start_n28")
async def cold_start_n28(dut):
    return await cold_start(dut, 28)


@case("cold_start_n32")
async def cold_start_n32(dut):
    return await cold_start(dut, 32)


async def band_search(dut, offset):
    """Each target placed offset band steps above band 26 at fine 128."""
    rows, ok = [], True
    bench = Bench(dut)
    for n in (24, 28, 32):
        await bench.reset(dco=plant_hook.dco(PLANT, offset, n * plant.F_REF), seed=n)
        t0 = bench.cycle()
        await bench.start(n)
        cycles, status = await bench.wait_lock(6000)
        band_reg = await bench.read(MV["REG_BAND"])
        fine_reg = await bench.read(MV["REG_FINE"])
        found = f"N {n}: band {(band_reg >> 8) & 0x3F}, fine {fine_reg >> 8}"
        if cycles is None or not status & MV["STATUS_LOCKED"]:
            ok = False
            rows.append(f"{found}, no lock (STATUS 0x{status:04x})")
            continue
        lock_us = (bench.cycle() - t0) * plant.T_REF * 1e6
        pe, held = await bench.hold(HOLD_CYCLES)
        worst = float(np.max(np.abs(pe)))
        good = held and 26 <= fine_reg >> 8 <= 229 and worst <= LOCK_PS and lock_us <= LOCK_US
        ok = ok and good
        rows.append(f"{found}, lock {lock_us:.2f} us, |pe| max {worst:.1f} ps")
    return ok, "; ".join(rows)


@case("band_search_0")
async def band_search_0(dut):
    return await band_search(dut, 0.0)


@case("band_search_0p5")
async def band_search_0p5(dut):
    return await band_search(dut, 0.5)


@case("band_search_0p9")
async def band_search_0p9(dut):
    return await band_search(dut, 0.9)


@case("band_search_1p0")
async def band_search_1p0(dut):
    return await band_search(dut, 1.0)


# K_fine / f spans 1.07e-4 to 4.92e-4 per LSB across bands at typ.
GAIN_RUNS = ((11, None), (12, None), (13, None), (14, 1.07e-4), (15, 4.92e-4))


@case("gain_norm")
async def gain_norm(dut):
    rows, ok = [], True
    bench = Bench(dut)
    for seed, k_rel in GAIN_RUNS:
        bench.phases = []
        dco = plant_hook.dco(PLANT) if k_rel is None else plant_hook.dco(PLANT, k_fine=k_rel * 3.2e9)
        await bench.reset(dco=dco, seed=seed)
        label = f"seed {seed}, K_fine/f {dco.k_fine(26) / dco.frequency(26, 128):.2e}"
        try:
            await locked_start(bench, 32, narrow=False)
        except RuntimeError as exc:
            ok = False
            rows.append(f"{label}: {exc}")
            continue
        gain = await bench.read(MV["REG_GAIN"])
        gain_beta = await bench.read(MV["REG_GAIN_BETA"])
        step_q = await bench.read(MV["REG_TDC_STEP"])
        band = int(dut.band.value)
        alpha = model_loop.word(gain & 0xFF, (gain >> 8) & 0x1F)
        beta = model_loop.word(gain_beta & 0xFF, (gain_beta >> 8) & 0x1F)
        k_dco = bench.dco.k_fine(band, bench.temp_c)
        kp, ki = model_loop.loop_gains(alpha, beta, plant_hook.r_s(PLANT), k_dco, n=32)
        r_err = step_q / 256 / (plant_hook.r_s(PLANT) * 1e12) - 1
        try:
            bw = model_loop.bandwidth(kp, ki) / 1e6
            peak = model_loop.peaking_db(kp, ki)
        except ValueError:
            bw, peak = float("nan"), float("nan")
        good = (abs(kp / model_loop.KP - 1) <= GAIN_TOL and abs(ki / model_loop.KI - 1) <= GAIN_TOL
                and 3.0 <= bw <= 5.0 and peak <= 2.0)
        ok = ok and good
        phases = ", ".join(f"{p * 4:.2f}" for p in bench.phases[:3])
        rows.append(f"{label} (restart phases {phases} ...): Kp {kp:.4f}, Ki {ki:.5f}, R {r_err * 100:+.1f}%, "
                    f"{bw:.2f} MHz, {peak:.2f} dB")
    return ok, "; ".join(rows)


@case("loop_delay")
async def loop_delay(dut):
    bench = Bench(dut, seed=21)
    await bench.reset()
    await locked_start(bench, 32, narrow=False)
    before, _ = await bench.hold(40)
    step_ps = 300.0
    await FallingEdge(dut.ref_clk)
    dut.ref_delay_fs.value = int(step_ps * 1000)
    after, _ = await bench.hold(12)
    d, moves, floor = measure.loop_delay(before, after, step_ps)
    ok = d == model_loop.D_LOOP
    return ok, (f"ref step {step_ps:.0f} ps seen as {moves[0]:.1f} ps; first div edge moved {d} cycles after it "
                f"(model d {model_loop.D_LOOP}); moves {np.round(moves[1:7], 1).tolist()} ps, "
                f"dither floor {floor:.1f} ps")


@case("stopped_divider")
async def stopped_divider(dut):
    bench = Bench(dut, seed=31)
    await bench.reset()
    await locked_start(bench, 32, narrow=True)
    await FallingEdge(dut.ref_clk)
    dut.div_stop.value = 1
    e, sat, locked = [], [], []
    for _ in range(20):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        e.append(dut.e.value.to_signed())
        sat.append(int(dut.u_logic.e_sat.value))
        locked.append(int(dut.locked.value))
    await FallingEdge(dut.ref_clk)
    dut.div_stop.value = 0
    latency = measure.loss_latency(sat, locked)
    if latency is None:
        return False, (f"no loss of lock after a saturated sample in 20 cycles (e {e[:8]}, saturated {sat[:8]}, "
                       f"locked {locked[:8]})")
    stopped = locked.index(0) + 1
    first = sat.index(1)
    return latency <= 4, (f"lock lost {latency} cycles after the first saturated sample reached e "
                          f"(e {e[first]}), {stopped} cycles after the divider stopped")


@case("relock")
async def relock(dut):
    bench = Bench(dut, seed=33)
    await bench.reset()
    await locked_start(bench, 32, narrow=True)
    await FallingEdge(dut.ref_clk)
    dut.div_stop.value = 1
    await bench.wait_cycles(20)
    status = bench.status()
    dut.div_stop.value = 0
    t0 = bench.cycle()
    cycles, after = await bench.wait_lock(int(LOCK_US * 1e-6 / plant.T_REF))
    if not status & MV["STATUS_LOSS"]:
        return False, f"no loss flagged with the divider stopped (STATUS 0x{status:04x})"
    if cycles is None or not after & MV["STATUS_LOCKED"]:
        return False, f"no relock within {LOCK_US:.0f} us of the divider's release (STATUS 0x{after:04x})"
    pe, held = await bench.hold(HOLD_CYCLES)
    worst = float(np.max(np.abs(pe)))
    ok = held and worst <= LOCK_PS
    return ok, (f"loss flagged (STATUS 0x{status:04x}); relocked {(bench.cycle() - t0) * plant.T_REF * 1e6:.2f} us "
                f"after the release, |pe| max {worst:.1f} ps")


@case("n_change")
async def n_change(dut):
    bench = Bench(dut, seed=35)
    await bench.reset()
    await locked_start(bench, 32, narrow=True)
    rows, ok = [], True
    for n in (28, 24, 32):
        t0 = bench.cycle()
        rc, message = await bench.run_c("mv_write_nsel", nsel_of(n))
        cycles, status = await bench.wait_lock(int(LOCK_US * 1e-6 / plant.T_REF))
        if rc != MV["OK"] or cycles is None or not status & MV["STATUS_LOCKED"]:
            ok = False
            rows.append(f"to N {n}: {message}, no lock (STATUS 0x{status:04x})")
            continue
        pe, held = await bench.hold(HOLD_CYCLES)
        f_dco = int(dut.f_hz.value)
        worst = float(np.max(np.abs(pe)))
        good = held and worst <= LOCK_PS and abs(f_dco / (n * plant.F_REF) - 1) < 2e-3
        ok = ok and good
        rows.append(f"to N {n}: lock {(bench.cycle() - t0) * plant.T_REF * 1e6:.2f} us, DCO {f_dco / 1e9:.4f} GHz, "
                    f"|pe| max {worst:.1f} ps")
    return ok, "; ".join(rows)


RAMP_CYCLES = 40000


@case("temperature_ramp")
async def temperature_ramp(dut):
    bench = Bench(dut, seed=41)
    t_lo, t_hi = plant.T_SPAN
    await bench.reset(dco=plant_hook.dco(PLANT, drift=plant.TRACKING_DRIFT), temp_c=t_lo)
    await locked_start(bench, 32, narrow=True)
    step_reg = await bench.read(MV["REG_BAND_STEP"]) / 256
    step_true = bench.dco.band_step_lsb(int(dut.band.value), temp_c=t_lo)
    await bench.hold(HOLD_CYCLES)
    legs, trace = [], []
    ok = True
    for a, b in ((t_lo, t_hi), (t_hi, t_lo)):
        bands, worst, held, fine_lo, fine_hi = [int(dut.band.value)], 0.0, True, 255, 0
        for k in range(RAMP_CYCLES):
            if k % 10 == 0:
                bench.set_temperature(a + (b - a) * k / RAMP_CYCLES)
            p, locked, _ = await bench.sample()
            band = int(dut.band.value)
            y = int(dut.y.value) / 256
            trace.append((bench.temp_c, p, band, y))
            worst = max(worst, abs(p))
            held = held and locked == 1
            if band != bands[-1]:
                bands.append(band)
            fine_lo, fine_hi = min(fine_lo, y), max(fine_hi, y)
        bench.set_temperature(b)
        ok = ok and held and len(bands) >= 2 and worst <= LOCK_PS and 0 < fine_lo and fine_hi < 255
        legs.append(f"{a:.0f} to {b:.0f} C: bands {'-'.join(map(str, bands))}, |pe| max {worst:.1f} ps, "
                    f"integrator {fine_lo:.0f}..{fine_hi:.0f}, held {held}")
    np.save(WORK / "temperature_ramp.npy", np.array(trace))
    return ok, (f"{RAMP_CYCLES} cycles a leg; band step {step_reg:.2f} LSB read, {step_true:.2f} true; "
                + "; ".join(legs))


@case("narrow_mode")
async def narrow_mode(dut):
    bench = Bench(dut, seed=51)
    await bench.reset()
    await bench.start(32, narrow=True)
    states, ta_by_state = [], {}
    for _ in range(6000):
        _, _, status = await bench.sample()
        state = status & MV["STATUS_STATE_MASK"]
        if not states or states[-1] != state:
            states.append(state)
        ta_by_state.setdefault(state, set()).add(int(dut.ta_en.value))
        if status & (MV["STATUS_LOCKED"] | MV["STATUS_ERROR"]):
            break
    entry_ok = (MV["NARROW"] in states and states[-1] == MV["LOCKED"]
                and ta_by_state.get(MV["ACQUIRE"]) == {0} and int(dut.ta_en.value) == 1)
    pe_in, held_in = await bench.hold(HOLD_CYCLES)

    ctrl = MV["CTRL_RELOCK"] | MV["CTRL_TRACK"] | (2 << MV["CTRL_NSEL_SHIFT"])
    await bench.write(MV["REG_CTRL"], ctrl)
    pe_out, held_out = await bench.hold(200)
    ta_out = int(dut.ta_en.value)
    await bench.write(MV["REG_CTRL"], ctrl | MV["CTRL_NARROW_EN"])
    pe_back, held_back = await bench.hold(200)
    ta_back = int(dut.ta_en.value)

    worst = [float(np.max(np.abs(x))) for x in (pe_in, pe_out, pe_back)]
    ok = (entry_ok and held_in and held_out and held_back and ta_out == 0 and ta_back == 1
          and max(worst) <= LOCK_PS)
    return ok, (f"states {'-'.join(map(str, states))}, ta_en in ACQUIRE {sorted(ta_by_state.get(MV['ACQUIRE'], []))}; "
                f"narrow |pe| max {worst[0]:.1f} ps; exit: ta_en {ta_out}, |pe| max {worst[1]:.1f} ps, held {held_out}; "
                f"re-entry: ta_en {ta_back}, |pe| max {worst[2]:.1f} ps, held {held_back}")


@case("cal_error")
async def cal_error(dut):
    rows, ok = [], True
    bench = Bench(dut, seed=61)
    for fault in ("stuck", "endless"):
        await bench.reset(stuck=fault == "stuck", endless=fault == "endless")
        rc, message = await bench.run_c("mv_bringup", 32, POLLS)
        locked_seen = 0
        for _ in range(500):
            _, locked, _ = await bench.sample()
            locked_seen |= locked
        after = await bench.read(MV["REG_STATUS"])
        still_error = bool(after & MV["STATUS_ERROR"]) and (after & MV["STATUS_STATE_MASK"]) == MV["ERROR"]
        ok = ok and rc == MV["CAL_ERROR"] and still_error and not locked_seen
        rows.append(f"rings {fault}: bring-up returned {rc} ({message}); STATUS 0x{after:04x} 500 cycles later, "
                    f"locked seen {locked_seen}, cal {int(dut.cal.value)}, rep_en {int(dut.rep_en.value)}")
    return ok, "; ".join(rows)


@case("reserved_n")
async def reserved_n(dut):
    bench = Bench(dut, seed=71)
    await bench.reset()
    await locked_start(bench, 32, narrow=True)
    rc, message = await bench.run_c("mv_write_nsel", 3)
    ctrl = await bench.read(MV["REG_CTRL"])
    status = await bench.read(MV["REG_STATUS"])
    pe, held = await bench.hold(100)
    nsel = int(dut.nsel.value)
    await bench.write(MV["REG_STATUS"], MV["STATUS_N_REFUSED"])
    cleared = not (await bench.read(MV["REG_STATUS"])) & MV["STATUS_N_REFUSED"]
    ok = (rc == MV["N_REFUSED"] and (ctrl & MV["CTRL_NSEL_MASK"]) >> MV["CTRL_NSEL_SHIFT"] == 2 and nsel == 2
          and bool(status & MV["STATUS_N_REFUSED"]) and held and cleared)
    return ok, (f"bring-up returned {rc}: {message}; nsel {nsel}; STATUS 0x{status:04x}; lock held {held} "
                f"(|pe| max {float(np.max(np.abs(pe))):.1f} ps); flag cleared by W1C {cleared}")


# ============================================================================
# acquisition from swept start phases
# ============================================================================

START_PHASES = measure.start_phases(20)
CAL_CYCLES   = 3000             # START to ACQUIRE; the sequencer's limits add up to 1,850
PHASE_SEED   = 100


async def acquire_from(bench, target, seed, trace):
    """A cold start at N = 32 whose phase error is moved to target (ps) as ACQUIRE begins: lock
    within 15 us of the first moved edge without a lock timeout, then within 20 ps over 64 cycles.
    Returns (ok, row, lock time in us or None)."""
    dut = bench.dut
    await bench.reset(seed=seed)
    await bench.start(32, narrow=True)
    state = None
    for _ in range(CAL_CYCLES):
        pe, _, status = await bench.sample()
        state = status & MV["STATUS_STATE_MASK"]
        if state == MV["ACQUIRE"] or status & MV["STATUS_ERROR"]:
            break
    label = f"{target:+.0f} ps"
    if state != MV["ACQUIRE"]:
        return False, f"{label}: calibration ended in state {state} (STATUS 0x{status:04x})", None

    # The delay takes effect at the next falling edge, so the second edge from here is moved.
    delay_fs = int(round(measure.phase_step(pe, target) * 1000))
    dut.ref_delay_fs.value = int(dut.delay_applied.value) + delay_fs
    await bench.sample()
    start, _, _ = await bench.sample()
    trace.append(start)
    t0 = bench.cycle()
    limit = int(LOCK_US * 1e-6 / plant.T_REF)
    status = bench.status()
    for _ in range(limit):
        p, _, status = await bench.sample()
        trace.append(p)
        if status & (MV["STATUS_LOCKED"] | MV["STATUS_ERROR"] | MV["STATUS_TIMEOUT"]):
            break
    lock_us = (bench.cycle() - t0) * plant.T_REF * 1e6
    label = f"{label} (from {start:+.0f})"
    if not status & MV["STATUS_LOCKED"] or status & (MV["STATUS_ERROR"] | MV["STATUS_TIMEOUT"]):
        return False, f"{label}: no lock in {lock_us:.2f} us (STATUS 0x{status:04x})", None
    pe, held = await bench.hold(HOLD_CYCLES)
    f_dco = int(dut.f_hz.value)
    worst = float(np.max(np.abs(pe)))
    ok = held and worst <= LOCK_PS and lock_us <= LOCK_US and abs(f_dco / (32 * plant.F_REF) - 1) < 2e-3
    return ok, f"{label}: {lock_us:.2f} us, |pe| {worst:.1f} ps" + ("" if held else ", lock not held"), lock_us


@case("acquire_phases")
async def acquire_phases(dut):
    bench = Bench(dut)
    rows, misses, traces, times = [], [], [], []
    for k, target in enumerate(START_PHASES):
        trace = []
        ok, row, lock_us = await acquire_from(bench, target, PHASE_SEED + k, trace)
        traces.append(np.pad(np.array(trace, float), (0, 1600 - len(trace)), constant_values=np.nan)[:1600])
        rows.append(row)
        if ok:
            times.append(lock_us)
        else:
            misses.append(row)
    np.save(WORK / "acquire_phases.npy", np.array(traces))
    span = f"lock {min(times):.2f}-{max(times):.2f} us; " if times else ""
    return not misses, (f"{PLANT} plant, N 32: {len(rows) - len(misses)} of {len(rows)} start phases locked, "
                        f"{len(misses)} missed; {span}" + "; ".join(rows))

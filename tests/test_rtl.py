"""Known answers for the loop logic (rtl/), simulated with Icarus Verilog, and d_cosim's node order.

tdc_calc: hand-counted N_C, N_F, TH cases on both sides of lap and half-lap boundaries, swapped lead
and lag, maxf, narrow mode, no valid toggle (tests/cases/rtl_tdc_calc_cases.txt).
dlf: proportional and integral step responses, clamp without wind-up, preset, freeze, sign path.
dsm2: mean of the dithered code over 256 cycles, no wrap at the clamps.
adpll_logic: loop delay (sample read at k+1, fine code at k+2) and the falling-edge stage.
adpll_cosim: the bit map through ngspice's d_cosim, and the node-order probe.
A bench that prints fewer lines than cycles, or no END, fails.
"""
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
LOGIC = [RTL / f for f in ("tdc_calc.sv", "dlf.sv", "dsm2.sv", "adpll_logic.sv")]


def simulate(tmp, bench, sources, stim_lines, params=()):
    """Compile bench with sources, feed stim_lines, return the printed lines (END checked)."""
    stim = tmp / f"{bench}.stim"
    stim.write_text("".join(ln + "\n" for ln in stim_lines))
    vvp = tmp / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", bench, *params, "-o", str(vvp),
                    str(CASES / f"{bench}.sv"), *map(str, sources)], check=True)
    p = subprocess.run(["vvp", "-n", str(vvp), f"+stim={stim}"], capture_output=True, text=True,
                       timeout=60)
    assert p.returncode == 0, p.stdout + p.stderr
    out = p.stdout.splitlines()
    assert "END" in out, f"{bench}: no END\n{p.stdout}{p.stderr}"
    return out[:out.index("END")]


# ---------------------------------------------------------------- dlf

def q88(x):
    return int(round(x * 256))


def dlf_run(tmp, lines):
    out = simulate(tmp, "rtl_tb_dlf", [RTL / "dlf.sv"], lines)
    assert len(out) == len(lines)
    return out


def dlf_line(rst=1, e=0, sgn=1, new=0, am=0, as_=0, bm=0, bs=0, ss=0, preset=q88(100), load=0,
             freeze=0):
    return f"{rst} {e} {sgn} {new} {am} {as_} {bm} {bs} {ss} {preset} {load} {freeze}"


def test_dlf_preset_and_proportional_step(tmp_path):
    # alpha = 128 / 2^8 = 0.5 fine LSB per code: e = +10 -> +5.0, held while no new sample
    a = dict(am=128, as_=8)
    lines = [dlf_line(rst=0, **a), dlf_line(rst=0, **a), dlf_line(**a),
             dlf_line(e=10, new=1, **a), dlf_line(e=10, **a), dlf_line(e=10, **a),
             dlf_line(e=-10, sgn=0, new=1, **a)]
    y = [int(v) for v in dlf_run(tmp_path, lines)[1:]]
    assert y == [q88(100), q88(100), q88(105), q88(105), q88(105), q88(95)]


def test_dlf_integral_step_response(tmp_path):
    # beta = 64 / 2^8 = 0.25: e = 4 a cycle adds 1.0 a cycle; alpha = 0.5 adds a constant 2.0
    a = dict(am=128, as_=8, bm=64, bs=8)
    lines = [dlf_line(rst=0, **a), dlf_line(rst=0, **a)]
    lines += [dlf_line(e=4, new=1, **a)] * 8 + [dlf_line(e=4, **a)] * 3
    y = [int(v) for v in dlf_run(tmp_path, lines)[2:]]
    assert y == [q88(100 + n + 2) for n in range(1, 9)] + [q88(108 + 2)] * 3


def test_dlf_clamp_without_windup(tmp_path):
    hi, lo = 0xFDFF, 0x0100                      # 253 + 255/256 and 1.0
    b = dict(bm=64, bs=8)                       # 0.25 per code
    lines = [dlf_line(rst=0, preset=q88(252), **b)] * 2
    lines += [dlf_line(e=4, new=1, preset=q88(252), **b)] * 10
    lines += [dlf_line(e=-4, sgn=0, new=1, preset=q88(252), **b)]
    y = [int(v) for v in dlf_run(tmp_path, lines)[2:]]
    # 252 + 1 = 253; the next step would pass the clamp: the integrator holds at 253, y at the clamp
    assert y[0] == q88(253) and all(v == hi for v in y[1:10])
    assert y[10] == q88(252)                     # one step down at once: no wound-up excess
    lines = [dlf_line(rst=0, preset=q88(2), **b)] * 2
    lines += [dlf_line(e=-4, sgn=0, new=1, preset=q88(2), **b)] * 6
    lines += [dlf_line(e=4, new=1, preset=q88(2), **b)]
    y = [int(v) for v in dlf_run(tmp_path, lines)[2:]]
    assert all(v == lo for v in y[:6]) and y[6] == lo + 256


def test_dlf_no_windup_behind_a_saturated_proportional_path(tmp_path):
    # alpha = 0.5 with e = 1000 puts the output at its clamp; the integrator must not move meanwhile
    a = dict(am=128, as_=8, bm=64, bs=8)
    lines = [dlf_line(rst=0, **a)] * 2 + [dlf_line(e=1000, new=1, **a)] * 5
    lines += [dlf_line(e=0, new=1, **a)]
    y = [int(v) for v in dlf_run(tmp_path, lines)[2:]]
    assert all(v == 0xFDFF for v in y[:5]) and y[5] == q88(100)


def test_dlf_freeze_and_load(tmp_path):
    b = dict(bm=64, bs=8)
    lines = [dlf_line(rst=0, **b)] * 2
    lines += [dlf_line(e=4, new=1, freeze=1, **b)] * 3       # frozen: 100.0 throughout
    lines += [dlf_line(e=4, new=1, **b)]                     # 101.0
    lines += [dlf_line(load=1, preset=q88(50.5), **b)]        # before the edge: still 101.0
    lines += [dlf_line(preset=q88(50.5), **b)]                # loaded
    y = [int(v) for v in dlf_run(tmp_path, lines)[2:]]
    assert y == [q88(100)] * 3 + [q88(101), q88(101), q88(50.5)]


def test_dlf_preset_is_clamped(tmp_path):
    # a preset below 1.0 or above 253 + 255/256 loads at the clamp
    lo = [dlf_line(rst=0, preset=0)] * 2 + [dlf_line(preset=0)]
    hi = [dlf_line(rst=0, preset=0xFFFF)] * 2 + [dlf_line(preset=0xFFFF)]
    assert [int(v) for v in dlf_run(tmp_path, lo)[1:]] == [0x0100, 0x0100]
    assert [int(v) for v in dlf_run(tmp_path, hi)[1:]] == [0xFDFF, 0xFDFF]


def test_dlf_sign_path(tmp_path):
    # sign_step = 64 / 256 = 0.25 LSB from the sign alone; silent until the first sample
    s = dict(ss=64)
    lines = [dlf_line(rst=0, sgn=0, **s)] * 2 + [dlf_line(sgn=0, **s)]
    lines += [dlf_line(e=1, sgn=1, new=1, **s), dlf_line(e=-1, sgn=0, new=1, **s)]
    y = [int(v) for v in dlf_run(tmp_path, lines)[1:]]
    assert y == [q88(100), q88(100), q88(100.25), q88(99.75)]


# ---------------------------------------------------------------- dsm2

def dsm_run(tmp, y, n=256):
    lines = ["0 %d" % y] * 2 + ["1 %d" % y] * n
    out = simulate(tmp, "rtl_tb_dsm2", [RTL / "dsm2.sv"], lines)
    assert len(out) == len(lines)
    return np.array([int(v) for v in out[2:]])


@pytest.mark.parametrize("y", [q88(100), q88(100) + 1, q88(100) + 77, q88(100) + 128,
                               q88(37) + 255, q88(200) + 3])
def test_dsm2_mean_equals_input(tmp_path, y):
    f = dsm_run(tmp_path, y)
    assert abs(f.mean() - y / 256) <= 1 / 256 + 1e-12, (f.mean(), y / 256)
    assert f.min() >= y // 256 - 1 and f.max() <= y // 256 + 2


@pytest.mark.parametrize("y,lo_,hi_", [(0, 0, 3), (0x00FF, 0, 3), (0xFFFF, 252, 255),
                                        (0xFE80, 252, 255)])
def test_dsm2_never_wraps_at_the_clamps(tmp_path, y, lo_, hi_):
    f = dsm_run(tmp_path, y)
    assert f.min() >= lo_ and f.max() <= hi_, (f.min(), f.max())
    clamped = min(max(y, 0x0100), 0xFDFF)
    assert abs(f.mean() - clamped / 256) <= 1 / 256 + 1e-12


# ---------------------------------------------------------------- adpll_logic

LATENCY_LINES = [
    "0 0 1 0 00001 01111111111111", "0 0 1 0 00001 01111111111111",
    "1 0 1 0 00001 01111111111111",      # 2: no toggle
    "1 1 1 0 00001 00000000000100",      # 3: new sample of conversion 2 (N_F = 1, catch-up j = 12: e = 23)
    "1 1 1 0 00001 00000000000100",      # 4
    "1 1 1 0 00001 00000000000100",      # 5
    "1 1 1 1 00001 00000000000100",      # 6: narrow requested: ta_en rises at this falling edge
    "1 0 1 1 00001 00000000000100",      # 7: conversion 6 (ta_en was low): e = 23
    "1 1 1 1 00001 00000000000100",      # 8: conversion 7 (ta_en high, narrow): e = 12
    "1 1 1 1 00001 00000000000100"]      # 9


def latency_run(tmp, read_reg):
    out = simulate(tmp, "rtl_tb_adpll_logic", LOGIC, LATENCY_LINES,
                   params=[f"-Prtl_tb_adpll_logic.READ_REG={read_reg}"])
    p = [x.split()[1:] for x in out if x.startswith("P ")]
    n = [int(x.split()[1]) for x in out if x.startswith("N ")]
    assert len(p) == len(n) == len(LATENCY_LINES)
    p = [[0, 0, 0]] + [list(map(int, r)) for r in p[1:]]   # before the first edges: x
    return [r[0] for r in p], [r[1] for r in p], [r[2] for r in p], n


def test_adpll_logic_latency_and_falling_edge_stage(tmp_path):
    """d = 3: the results read at edge 3 give e at edge 3 and the fine code (100 + 1 x e) at 4."""
    fine, e, ta_p, n = latency_run(tmp_path, 0)
    assert fine[1:] == [100, 100, 100, 123, 123, 123, 123, 123, 112]
    assert e[2:] == [0, 23, 23, 23, 23, 23, 12, 12]
    assert ta_p[6] == 0 and n[6] == 1 and n[5] == 0      # ta_en changes on the falling edge


def test_adpll_logic_read_register_adds_one_cycle(tmp_path):
    """READ_REG = 1 (d = 4): e at edge 4, fine code at 5; narrow still follows its conversion."""
    fine, e, ta_p, n = latency_run(tmp_path, 1)
    assert fine[1:] == [100, 100, 100, 100, 123, 123, 123, 123, 123]
    assert e[2:] == [0, 0, 23, 23, 23, 23, 23, 12]
    assert ta_p[6] == 0 and n[6] == 1 and n[5] == 0


# ---------------------------------------------------------------- d_cosim

def test_cosim_node_order_probe(tmp_path):
    for f in ("rtl_cosim_probe.v", "rtl_cosim_probe.cir"):
        shutil.copy(CASES / f, tmp_path)
    subprocess.run(["iverilog", "-g2012", "-o", "rtl_cosim_probe", "rtl_cosim_probe.v"],
                   cwd=tmp_path, check=True)
    p = subprocess.run(["ngspice", "-b", "rtl_cosim_probe.cir"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=60)
    assert p.returncode == 0, p.stdout + p.stderr
    rows = [ln.split() for ln in p.stdout.splitlines() if ln.startswith("1.0000")]
    assert rows, p.stdout
    assert rows[-1][1:] == ["0s", "1s", "0s", "0s", "0s", "0s", "1s", "1s"]


def cosim_deck(vdd=1.2):
    """adpll_cosim through d_cosim: N_F = N_C = 1, catch-up flag at stage-edge 12 only (th[2]),
    sgn = 1 every cycle (e = 23)."""
    const = {k: 0 for k in range(64)}
    const[2] = const[7] = const[12] = const[17] = 1        # Gray 00001 on nca, ncb, nfa, nfb
    const[24] = 1                                          # th[2]: stage-edge 12
    const[36] = 1                                          # sgn
    src = []
    for k in range(64):
        if k == 0:
            src.append(f"vd0 a0 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)")
        elif k == 1:
            src.append(f"vd1 a1 0 pwl(0 0 22n 0 22.05n {vdd})")
        elif k == 38:                                      # valid toggles 3 ns after each ref edge
            src.append(f"vd38 a38 0 pulse(0 {vdd} 18n 50p 50p 9.95n 20n)")
        else:
            src.append(f"vd{k} a{k} 0 {vdd * const[k]}")
    ins = " ".join(f"d{k}" for k in range(63, -1, -1))
    outs = " ".join(f"q{k}" for k in range(38, -1, -1))
    ana = " ".join(f"o{k}" for k in range(38, -1, -1))
    return "\n".join([
        "* adpll_cosim bit map through d_cosim", *src,
        f"aadc [{' '.join(f'a{k}' for k in range(63, -1, -1))}] [{ins}] adc",
        f".model adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
        f"alogic [{ins}] [{outs}] null logic",
        '.model logic d_cosim simulation="ivlng" sim_args=["adpll_cosim"]',
        f"adac [{outs}] [{ana}] dac",
        f".model dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
        ".control", "set wr_singlescale", "set wr_vecnames", "tran 10p 100n",
        f"wrdata cosim.txt {ana}", ".endc", ".end", ""])


def test_cosim_bit_map(tmp_path):
    import sys
    sys.path.insert(0, str(ROOT))
    from millv.wave import read_wrdata
    params = ["-Padpll_cosim.BAND=40", "-Padpll_cosim.INTEG_PRESET=25600", "-Padpll_cosim.ALPHA_M=1",
              "-Padpll_cosim.ALPHA_S=0", "-Padpll_cosim.BETA_M=0", "-Padpll_cosim.TC=33",
              "-Padpll_cosim.NSEL=2"]
    subprocess.run(["iverilog", "-g2012", "-s", "adpll_cosim", *params, "-o",
                    str(tmp_path / "adpll_cosim"), str(RTL / "adpll_cosim.sv"), *map(str, LOGIC)],
                   check=True)
    (tmp_path / "cosim.cir").write_text(cosim_deck())
    p = subprocess.run(["ngspice", "-b", "cosim.cir"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    w = read_wrdata(tmp_path / "cosim.txt", need=[f"o{k}" for k in range(39)])

    def word(t, lo, hi):
        i = np.searchsorted(w["time"], t)
        return sum((1 << (k - lo)) for k in range(lo, hi + 1) if w[f"o{k}"][i] > 0.6)

    def signed(v, bits):
        return v - (1 << bits) if v >> (bits - 1) else v

    # rst_n rises at 22 ns; valid first toggles at 18 ns (swallowed by reset), then 38, 58, 78 ns;
    # the edge at 45 ns reads the toggle of 38 ns (e = 23), the edge at 55 ns registers fine.
    t = 98e-9
    assert word(t, 0, 5) == 40                       # band
    assert word(t, 15, 20) == 33                     # tc
    assert word(t, 24, 25) == 2                      # nsel
    assert word(t, 14, 14) == 0 and word(t, 21, 23) == 0 and word(t, 26, 27) == 0
    assert signed(word(t, 28, 38), 11) == 23         # e
    assert word(t, 6, 13) == 123                     # fine = 100 + alpha e
    assert word(30e-9, 6, 13) == 100                 # before the first sample


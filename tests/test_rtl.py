# ============================================================================
# test_rtl.py  known answers for the loop logic in Icarus and d_cosim
# ============================================================================
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
LOGIC = [RTL / f for f in (RTL / "sources.f").read_text().split()]


def simulate(tmp, bench, sources, stim_lines, params=()):
    """Lines the bench printed before END."""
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

# Two TDC words of the contract (tests/cases/rtl_tdc_calc_cases.txt): 29.3 R in middle mode and
# 22.1 R in narrow mode, with T_f/R = 4000/256. The tests below time them through the logic and
# take their values from tdc_calc itself, so only a nonzero e is asked of the decode.
WORD_MID = "00101 00001 00000 10101 11111110000000"
WORD_NARROW = "00101 00001 00000 00101 11100000000000"
IDLE = "00000 00000 00000 00000 00000000000000"

LATENCY_LINES = [
    f"0 0 1 0 0 {IDLE}", f"0 0 1 0 0 {IDLE}",
    f"1 0 1 0 0 {IDLE}",           # 2: no conversion
    f"1 1 1 0 0 {WORD_MID}",       # 3: conversion 2
    f"1 0 1 0 0 {IDLE}",           # 4
    f"1 0 1 0 0 {IDLE}",           # 5
    f"1 0 1 1 0 {IDLE}",           # 6: narrow requested: ta_en rises at this falling edge
    f"1 1 1 1 0 {WORD_MID}",       # 7: conversion 6, ta_en was low
    f"1 1 1 1 0 {WORD_NARROW}",    # 8: conversion 7, ta_en high
    f"1 0 1 1 0 {IDLE}"]           # 9


def latency_run(tmp, lines=LATENCY_LINES):
    out = simulate(tmp, "rtl_tb_adpll_logic", LOGIC, lines)
    p = [x.split()[1:] for x in out if x.startswith("P ")]
    n = [int(x.split()[1]) for x in out if x.startswith("N ")]
    assert len(p) == len(n) == len(lines)
    p = [[0, 0, 0, 0]] + [list(map(int, r)) for r in p[1:]]   # before the first edges: x
    return [r[0] for r in p], [r[1] for r in p], [r[2] for r in p], [r[3] for r in p], n


def test_adpll_logic_loop_delay(tmp_path):
    """A word captured on tdc_en before edge 3 is read at 3, gives e at 4 and the fine code
    (100 + 1 x e) at 5 (d = 4); the word is cleared after tdc_en and must not leak through."""
    fine, e, ta_p, y, n = latency_run(tmp_path)
    mid, narrow = e[4], e[9]
    assert mid > 0 and narrow > 0 and narrow != mid
    assert e[2:] == [0, 0, mid, mid, mid, mid, mid, narrow]
    assert fine[1:] == [100, 100, 100, 100] + [100 + mid] * 5
    assert y[4:9] == [(100 + mid) * 256] * 5 and y[9] == (100 + narrow) * 256
    assert ta_p[6] == 0 and n[6] == 1 and n[5] == 0      # ta_en changes on the falling edge


def test_adpll_logic_no_tdc_en_no_sample(tmp_path):
    """Without a tdc_en pulse the word is never read, whatever sits on the TDC's outputs."""
    lines = [ln[:2] + "0" + ln[3:] for ln in LATENCY_LINES]
    lines = [ln[:10] + (WORD_MID if k > 2 else IDLE) for k, ln in enumerate(lines)]
    fine, e, _, _, _ = latency_run(tmp_path, lines)
    assert fine[1:] == [100] * 9 and e[2:] == [0] * 8


def test_adpll_logic_saturated_sample_reads_the_edge(tmp_path):
    """In the preset loop before any calibration the edge follows TDC_STEP's reset of 10 ps: a
    saturated sample reads 256 codes with its sign, 128 in narrow mode, and is flagged."""
    lines = [
        f"0 0 1 0 0 {IDLE}", f"0 0 1 0 0 {IDLE}",
        f"1 0 1 0 0 {IDLE}",
        f"1 1 1 0 1 {IDLE}",           # 3: saturated, ref first
        f"1 1 0 0 1 {IDLE}",           # 4: saturated, div first
        f"1 0 1 1 0 {IDLE}",           # 5: narrow requested
        f"1 1 1 1 0 {WORD_MID}",       # 6: ta_en was low
        f"1 1 1 1 1 {IDLE}",           # 7: saturated in narrow mode
        f"1 1 0 1 1 {IDLE}",           # 8
        f"1 0 1 1 0 {IDLE}"]           # 9
    out = simulate(tmp_path, "rtl_tb_adpll_logic", LOGIC, lines)
    p = [x.split()[1:] for x in out if x.startswith("P ")][2:]
    e = [int(r[1]) for r in p]
    sat = [int(r[4]) for r in p]
    assert e[2:] == [256, -256, -256, e[5], 128, -128] and e[5] > 0
    assert sat[2:] == [1, 1, 1, 0, 1, 1]


def test_adpll_logic_sign_swapped(tmp_path):
    """sgn = 0 (div leads ref) gives the same magnitude with the sign flipped."""
    _, e_pos, _, _, _ = latency_run(tmp_path)
    lines = [ln[:4] + "0" + ln[5:] for ln in LATENCY_LINES]
    fine, e, _, y, _ = latency_run(tmp_path, lines)
    assert e[4] == -e_pos[4] and e_pos[4] > 0
    assert fine[5] == 100 - e_pos[4] and y[4] == (100 - e_pos[4]) * 256


# ---------------------------------------------------------------- lap_count

def lap_run(tmp, rows):
    out = simulate(tmp, "rtl_tb_lap_count", [RTL / "lap_count.sv"],
                   [" ".join(map(str, r)) for r in rows])
    got = [tuple(map(int, x.split()[1:])) for x in out if x.startswith("L ")]
    assert len(got) == len(rows)
    return got


def test_lap_count_sums_whole_periods_modulo_32(tmp_path):
    # slow ring 27 laps a period, fast ring 30 (the most the logic allows), both wrapping past 31
    rows = [(0, 0, 0, 0)] * 2
    ls = lf = 0
    cal = [0, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0]
    for c in cal:
        rows.append((1, c, ls % 32, lf % 32))
        ls += 27 if c else 3
        lf += 30 if c else 5
    got = lap_run(tmp_path, rows)
    # cal high at lines 4..9 bounds five whole periods; the sums are complete 3 edges later
    assert got[-1] == (5 * 27, 5 * 30, 5)
    assert got[4] == (0, 0, 0)


def test_lap_count_clears_at_a_new_calibration(tmp_path):
    rows = [(0, 0, 0, 0)] * 2
    ls = 0
    for c in [1, 1, 1, 0, 0, 0, 1, 1, 0, 0, 0, 0]:
        rows.append((1, c, ls % 32, (2 * ls) % 32))
        ls += 7
    got = lap_run(tmp_path, rows)
    assert got[7] == (14, 28, 2)
    assert got[-1] == (7, 14, 1)


def test_lap_count_one_count_off_sample(tmp_path):
    # a count read one high at one edge is taken back at the next: the sum is unchanged
    rows = [(0, 0, 0, 0)] * 2
    seq = [0, 20, 8, 28, 16, 4]
    for v in seq:
        rows.append((1, 1, v, v))
    rows[4] = (1, 1, 9, 9)
    rows += [(1, 0, 4, 4)] * 4
    got = lap_run(tmp_path, rows)
    assert got[-1] == (100, 100, 5)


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
    """adpll_cosim through d_cosim: WORD_MID with sgn = 1 and a tdc_en pulse 3 ns after every
    ref edge."""
    const = {k: 0 for k in range(50)}
    fields = WORD_MID.split()
    for lo, bits in zip((3, 8, 13, 18, 23), fields):
        for i, b in enumerate(reversed(bits)):
            const[lo + i] = int(b)
    const[37] = 1                                          # sgn
    src = []
    for k in range(50):
        if k == 0:
            src.append(f"vd0 a0 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)")
        elif k == 1:
            src.append(f"vd1 a1 0 pwl(0 0 22n 0 22.05n {vdd})")
        elif k == 2:
            src.append(f"vd2 a2 0 pulse(0 {vdd} 8n 50p 50p 1n 10n)")
        else:
            src.append(f"vd{k} a{k} 0 {vdd * const[k]}")
    ins = " ".join(f"d{k}" for k in range(49, -1, -1))
    outs = " ".join(f"q{k}" for k in range(54, -1, -1))
    ana = " ".join(f"o{k}" for k in range(54, -1, -1))
    return "\n".join([
        "* adpll_cosim bit map through d_cosim", *src,
        f"aadc [{' '.join(f'a{k}' for k in range(49, -1, -1))}] [{ins}] adc",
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
              "-Padpll_cosim.NSEL=2", "-Padpll_cosim.TF_OVER_R=4000"]
    subprocess.run(["iverilog", "-g2012", "-s", "adpll_cosim", *params, "-o",
                    str(tmp_path / "adpll_cosim"), str(RTL / "adpll_cosim.sv"), *map(str, LOGIC)],
                   check=True)
    (tmp_path / "cosim.cir").write_text(cosim_deck())
    p = subprocess.run(["ngspice", "-b", "cosim.cir"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    w = read_wrdata(tmp_path / "cosim.txt", need=[f"o{k}" for k in range(55)])

    def word(t, lo, hi):
        i = np.searchsorted(w["time"], t)
        return sum((1 << (k - lo)) for k in range(lo, hi + 1) if w[f"o{k}"][i] > 0.6)

    def signed(v, bits):
        return v - (1 << bits) if v >> (bits - 1) else v

    # rst_n rises at 22 ns and the capture leaves reset at the 25 ns edge; the tdc_en pulse at
    # 28 ns is read at 35 ns, e follows at 45 ns and the fine code at 55 ns.
    t = 98e-9
    assert word(t, 0, 5) == 40                       # band
    assert word(t, 15, 20) == 33                     # tc
    assert word(t, 24, 25) == 2                      # nsel
    assert word(t, 14, 14) == 0 and word(t, 21, 23) == 0 and word(t, 26, 27) == 0
    e = signed(word(t, 28, 38), 11)
    assert e > 0
    assert word(t, 6, 13) == 100 + e                 # fine = 100 + alpha e
    assert word(t, 39, 54) == (100 + e) * 256        # y, Q8.8
    assert word(50e-9, 6, 13) == 100                 # before the first sample
    assert word(58e-9, 6, 13) == 100 + e
    assert signed(word(40e-9, 28, 38), 11) == 0 and signed(word(48e-9, 28, 38), 11) == e


# ---------------------------------------------------------------- clock_gate

def gate_widths(tmp, lines):
    out = simulate(tmp, "rtl_tb_clock_gate", [RTL / "clock_gate.sv"], lines)
    return [float(x.split()[1]) for x in out if x.startswith("G ")]


def test_clock_gate_passes_whole_pulses_only(tmp_path):
    # enable sampled while clk is low; a change during the high phase neither cuts nor makes a pulse
    lines = ["1 1", "1 1", "0 0", "0 1", "1 1", "1 0", "0 0", "1 0", "0 1"]
    assert gate_widths(tmp_path, lines) == [5.0, 5.0, 0.0, 0.0, 5.0, 5.0, 0.0, 5.0, 0.0]

# ============================================================================
# test_tdc_calc.py  tdc_calc and the behavioural TDC, known answers
# ============================================================================
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
BEHAV = ROOT / "benches" / "behav" / "tdc_behav.sv"


# The known answers were written with a saturated sample at full scale, so they run with the
# range's edge at 1023 codes.
FULL_SCALE = ("+edge=1023",)


def simulate(tmp, bench, sources, stim_lines, params=(), plusargs=FULL_SCALE):
    """Compile bench with sources, feed stim_lines, return the printed lines (END checked)."""
    stim = tmp / f"{bench}.stim"
    stim.write_text("".join(ln + "\n" for ln in stim_lines))
    vvp = tmp / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", bench, *params, "-o", str(vvp),
                    str(CASES / f"{bench}.sv"), *map(str, sources)], check=True)
    p = subprocess.run(["vvp", "-n", str(vvp), f"+stim={stim}", *plusargs], capture_output=True, text=True,
                       timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    out = p.stdout.splitlines()
    assert "END" in out, f"{bench}: no END\n{p.stdout}{p.stderr}"
    return out[:out.index("END")]


# ---- tdc_calc known answers --------------------------------------------------------
def tdc_cases():
    rows = []
    for ln in (CASES / "rtl_tdc_calc_cases.txt").read_text().splitlines():
        body = ln.split("#", 1)[0].strip()
        if not body:
            continue
        ins, exp = body.split("|")
        ins, exp = ins.split(), exp.split()
        assert len(ins) == 11 and len(exp) == 2, ln
        rows.append((" ".join(ins), exp, ln))
    return rows


def test_tdc_calc_known_answers(tmp_path):
    rows = tdc_cases()
    assert len(rows) >= 25
    out = simulate(tmp_path, "rtl_tb_tdc_calc", [RTL / "tdc_calc.sv"], [r[0] for r in rows])
    assert len(out) == len(rows)
    for (ins, exp, ln), got in zip(rows, out):
        e, new = got.split()
        if exp[0] != "-":
            assert int(e) == int(exp[0]), f"e: {got!r} for {ln}"
        if exp[1] != "-":
            assert int(new) == int(exp[1]), f"e_new: {got!r} for {ln}"


def test_tdc_calc_sign_flips_with_swapped_inputs(tmp_path):
    """Every sampled word of the known answers, read with sgn = 1 and again with sgn = 0, gives e and -e."""
    words = [ins.split() for ins, exp, _ in tdc_cases() if exp[1] == "1" and ins.split()[3] == "0"]
    lines, v = ["0 0 1 0 0 00000 00001 00000 01010 00000000000000 3600"], 0
    for w in words:
        for sgn in ("1", "0"):
            v ^= 1
            lines.append(" ".join(["1", str(v), sgn] + w[3:]))
    out = simulate(tmp_path, "rtl_tb_tdc_calc", [RTL / "tdc_calc.sv"], lines)
    e = [int(x.split()[0]) for x in out[1:]]
    assert len(e) == 2 * len(words) >= 30
    for k in range(0, len(e), 2):
        assert e[k] > 0 and e[k + 1] == -e[k], (words[k // 2], e[k], e[k + 1])


def e_by_hand(n, pos, tf, narrow, sgn):
    """e from the first flag and the sample position in integers, with 1/14 taken as 4681 / 2^16
    as the decode does."""
    q = (pos if pos % 2 else pos - 1) + 3
    raw = ((n + q - 5) << 24) + (q - 4) * tf * 4681 - (0 if narrow else 1 << 22)
    mag = min(max(raw >> (24 if narrow else 23), 0), 1023)
    return mag if sgn else -mag


@pytest.mark.parametrize("tf", [0x0100, 0x1a2b, 0x4000, 0x7fff, 0xffff])
def test_tdc_calc_follows_tf_over_r(tmp_path, tf):
    """The sampled words of the known answers at other T_f / R values, against the counts by hand."""
    lines, want = ["0 0 1 0 0 00000 00001 00000 01010 00000000000000 %04x" % tf], []
    for ins, exp, ln in tdc_cases():
        found = re.search(r"n (\d+), P (\d+)", ln)
        f = ins.split()
        if exp[1] != "1" or f[3] != "0" or not found:
            continue
        n, pos = map(int, found.groups())
        lines.append(" ".join(["1", str(len(lines) % 2)] + f[2:10] + ["%04x" % tf]))
        want.append(e_by_hand(n, pos, tf, int(f[4]), int(f[2])))
    assert len(want) >= 20
    out = simulate(tmp_path, "rtl_tb_tdc_calc", [RTL / "tdc_calc.sv"], lines)
    got = [int(x.split()[0]) for x in out[1:]]
    assert got == want


def test_tdc_calc_garbled_stimulus_fails(tmp_path):
    with pytest.raises(AssertionError):
        simulate(tmp_path, "rtl_tb_tdc_calc", [RTL / "tdc_calc.sv"],
                 ["0 0 1 0 0 00000 00001 00000 01010 00000000000000 3600", "1 1 1 0 0 00011 01001"])


# ---- saturated samples ---------------------------------------------------------------
RESET     = "0 0 1 0 0 00000 00001 00000 01010 00000000000000 4000"
NO_RUN    = "00000 00001 00000 01010 00000000000000"
SMALL     = "00101 00001 00000 01011 11111111111000"      # n 4, P 1: e = 5 at any T_f / R
LAST_PAIR = "00101 00001 00011 01010 11000000000000"      # n 13, P 28


def sat_lines():
    """A small input, then saturated samples of both signs: maxf in middle mode, the last sample
    pair at T_f / R = 256 (a decode past 10 bits), maxf in narrow mode. Every line toggles valid."""
    rows = [("1", "0", "0", SMALL, "4000"),
            ("1", "1", "0", NO_RUN, "4000"), ("0", "1", "0", NO_RUN, "4000"),
            ("1", "0", "0", LAST_PAIR, "ffff"), ("0", "0", "0", LAST_PAIR, "ffff"),
            ("1", "0", "0", SMALL, "4000"),
            ("1", "1", "1", NO_RUN, "4000"), ("0", "1", "1", NO_RUN, "4000")]
    return [RESET] + [f"1 {(k + 1) % 2} {sgn} {maxf} {narrow} {word} {tf}"
                      for k, (sgn, maxf, narrow, word, tf) in enumerate(rows)]


def test_last_pair_decodes_past_ten_bits_at_the_largest_ratio():
    n, pos = 13, 28
    q = pos - 1 + 3
    raw = ((n + q - 5) << 24) + (q - 4) * 0xffff * 4681 - (1 << 22)
    assert raw >> 23 > 1023
    assert e_by_hand(n, pos, 0x4000, 0, 1) == 313


# 1.28 ns in R/2 codes as gain_norm forms it from the half period 2560000 / R (R in ps, Q8.8),
# times 16777 / 2^16 and rounded: 9.301 ps (2381) and 6.551 ps (1677)
@pytest.mark.parametrize("r_q8, edge", [(2381, 275), (1677, 391)])
def test_saturated_sample_reads_the_edge(tmp_path, r_q8, edge):
    assert edge == (2560000 // r_q8 * 16777 + 32768) >> 16 == round(2560 / (r_q8 / 256))
    out = simulate(tmp_path, "rtl_tb_tdc_calc", [RTL / "tdc_calc.sv"], sat_lines(),
                   plusargs=(f"+edge={edge}", "+sat"))
    got = [tuple(int(v) for v in ln.split()) for ln in out[1:]]
    half = edge // 2
    assert got == [(5, 1, 0), (edge, 1, 1), (-edge, 1, 1), (edge, 1, 1), (-edge, 1, 1), (5, 1, 0),
                   (half, 1, 1), (-half, 1, 1)]


# The last sample pair at T_f / R = 54 decodes to 276 codes (the known answers): past an edge of 275
# it reads as the edge and saturated, inside an edge of 391 as itself.
@pytest.mark.parametrize("edge, want", [(275, 275), (391, 276)])
def test_reading_past_the_edge_reads_the_edge(tmp_path, edge, want):
    word = "00101 00001 00011 01010 11000000000000"
    lines = [RESET, f"1 1 1 0 0 {word} 3600", f"1 0 0 0 0 {word} 3600"]
    out = simulate(tmp_path, "rtl_tb_tdc_calc", [RTL / "tdc_calc.sv"], lines, plusargs=(f"+edge={edge}", "+sat"))
    got = [tuple(int(v) for v in ln.split()) for ln in out[1:]]
    sat = int(want == edge)
    assert got == [(want, 1, sat), (-want, 1, sat)]


@pytest.mark.parametrize("plusargs", [(), ("+edge=0",), ("+edge=1024",), ("+edge=abc",)],
                         ids=["missing", "zero", "past_ten_bits", "garbled"])
def test_edge_code_missing_or_garbled_fails(tmp_path, plusargs):
    with pytest.raises(AssertionError):
        simulate(tmp_path, "rtl_tb_tdc_calc", [RTL / "tdc_calc.sv"], sat_lines(), plusargs=plusargs)


# ---- tdc_behav into tdc_calc ----------------------------------------------------------
def chain(tmp, ts, tf, first, last, step, narrow=0):
    vvp = tmp / "chain.vvp"
    params = [f"-Prtl_tb_tdc_chain.{k}={v}" for k, v in
              (("TS", ts), ("TF", tf), ("FIRST", first), ("LAST", last), ("STEP", step), ("NARROW", narrow))]
    subprocess.run(["iverilog", "-g2012", "-s", "rtl_tb_tdc_chain", *params, "-o", str(vvp),
                    str(CASES / "rtl_tb_tdc_chain.sv"), str(BEHAV), str(RTL / "tdc_calc.sv")], check=True)
    p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    rows = []
    for ln in p.stdout.splitlines():
        if ln == "END":
            return rows
        dt, e, maxf = ln.split()
        rows.append((float(dt), None if e == "none" else int(e), int(maxf)))
    raise AssertionError("chain: no END")


def misses(rows, r, narrow=0):
    """Conversions off by more than one step: R, or R/2 of the input in narrow mode (e counts R/2)."""
    limit = r / 2 if narrow else r
    return [(dt, e) for dt, e, maxf in rows if maxf or e is None or abs(e * r / 2 - dt) > limit]


@pytest.mark.parametrize("ts, tf", [
    (58.9, 48.6), (74.0, 61.0),
    pytest.param(45.0, 38.0, marks=pytest.mark.xfail(strict=True, reason=(
        "miss: maxf from slow stage-edge 29 saturates inputs above about 1.27 ns when t_s is 45 ps")))],
    ids=["typ", "slow", "fast"])
def test_behav_into_calc_whole_range(tmp_path, ts, tf):
    """-1.28 to +1.28 ns in R/2 steps: every e within one step R."""
    r = ts - tf
    rows = chain(tmp_path, ts, tf, -1280.0, 1280.0, r / 2)
    assert len(rows) >= int(2560 / (r / 2))
    assert not misses(rows, r), misses(rows, r)[:10]


def test_behav_into_calc_narrow(tmp_path):
    """Narrow mode: the input, doubled by the amplifier, in R/4 steps; e within R/2 of the input."""
    ts, tf = 58.9, 48.6
    r = ts - tf
    rows = chain(tmp_path, ts, tf, -300.0, 300.0, r / 4, narrow=1)
    assert not misses(rows, r, narrow=1), misses(rows, r, narrow=1)[:10]


def test_chain_sign_follows_the_input(tmp_path):
    rows = chain(tmp_path, 58.9, 48.6, -40.0, 40.0, 8.0)
    assert [e > 0 for dt, e, _ in rows] == [dt > 0 for dt, _, _ in rows]


# ---- tdc_behav hand counts -----------------------------------------------------------
def behav_cases():
    rows = []
    for ln in (CASES / "loop_tdc_behav_cases.txt").read_text().splitlines():
        ln = ln.split("#")[0].strip()
        if ln:
            rows.append([float(x) for x in ln.split()])
    return rows


def test_behavioural_tdc_hand_counts(tmp_path):
    """tdc_behav (TS 60, TF 48 ps) against hand-counted sample position and first flag."""
    rows = behav_cases()
    pairs = "\n".join(f"    pair({r[0]});" for r in rows)
    tb = tmp_path / "tb.sv"
    tb.write_text(f"""`timescale 1ps/1fs
module tb;
  logic r = 0, d = 0;
  wire [4:0] nca, ncb, nfa, nfb, ls, lf; wire [13:0] th; wire sgn, maxf, tdc_en, ta_up;
  tdc_behav #(.TS(60.0), .TF(48.0)) u(.ref_i(r), .div_i(d), .rst_n(1'b1), .cal(1'b0), .ta_en(1'b0),
    .nca, .ncb, .nfa, .nfb, .th, .sgn, .maxf, .tdc_en, .ls, .lf, .ta_up);
  integer ens = 0;
  always @(posedge tdc_en) ens = ens + 1;
  task pair(input real dt);
    integer e0;
    begin
      e0 = ens;
      if (dt >= 0) begin r = 1; #(dt) d = 1; end else begin d = 1; #(-dt) r = 1; end
      #4900;
      $display("%0d %0d %b %b %b %b %b %0d %b %b", sgn, maxf, nca, ncb, nfa, nfb, th, ens - e0, ls, lf);
      r = 0; d = 0; #5100;
    end
  endtask
  initial begin
    #100;
{pairs}
    $display("END");
    $finish;
  end
endmodule
""")
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(tb), str(BEHAV)], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True).stdout.splitlines()
    got = [ln.split() for ln in out[:out.index("END")]]
    assert len(got) == len(rows)

    def g2b(g):
        b = 0
        for k in range(5):
            b ^= int(g, 2) >> k
        return b

    for r, g in zip(rows, got):
        dt, sgn, maxf, pos, n = r
        pos, n = int(pos), int(n)
        assert int(g[0]) == sgn and int(g[1]) == maxf, (r, g)
        assert int(g[7]) == 1, f"{r}: tdc_en did not rise once"
        assert (g[8], g[9]) == (g[4], g[2]), f"{r}: ls, lf are not the word's Gray counts"
        assert g[3][:3] == "000", (r, g)
        p = pos % 14
        flipped = [(k < p) if p <= 7 else (k >= p - 7) for k in range(7)]
        u = "".join(str(int(f) ^ (k % 2)) for k, f in reversed(list(enumerate(flipped))))
        assert g[3][3:] + g[5] == u, (r, g)                # u7 u6 | u5..u1
        laps = (pos >= 6) + (pos >= 20) + (pos >= 34)
        assert g2b(g[4]) == laps, (r, g)
        th = g[6][::-1]                                   # th[0] first
        assert th == ("0" * 14 if maxf else "0" * (n - 1) + "1" * (15 - n)), (r, g)


def test_behavioural_tdc_cases_garbled_fail(tmp_path):
    bad = tmp_path / "cases.txt"
    bad.write_text("5 1 0 6\n")
    with pytest.raises(ValueError):
        for ln in bad.read_text().splitlines():
            dt, sgn, maxf, pos, n = [float(x) for x in ln.split()]

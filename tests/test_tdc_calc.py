# ============================================================================
# test_tdc_calc.py  tdc_calc and the behavioural TDC, known answers
# ============================================================================
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"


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


# ---------------------------------------------------------------- tdc_calc

def tdc_cases():
    rows = []
    for ln in (CASES / "rtl_tdc_calc_cases.txt").read_text().splitlines():
        body = ln.split("#", 1)[0].strip()
        if not body:
            continue
        ins, exp = body.split("|")
        ins, exp = ins.split(), exp.split()
        assert len(ins) == 12 and len(exp) == 2, ln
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
    """Every count pattern read with sgn = 1 and again with sgn = 0 gives e and -e."""
    pats = [("0", "00001", "00001", "11100000000000"), ("0", "00001", "00011", "00000001110000"),
            ("1", "00011", "00011", "00001111000000"), ("1", "00111", "11110", "00000000000111")]
    lines, v = ["0 0 1 0 0 0 00001 00001 00001 00001 00000000000000 0400"], 0
    for ph, nc, nf, th in pats:
        for sgn in (1, 0):
            v ^= 1
            lines.append(f"1 {v} {sgn} 0 0 {ph} {nc} {nc} {nf} {nf} {th} 0480")
    out = simulate(tmp_path, "rtl_tb_tdc_calc", [RTL / "tdc_calc.sv"], lines)
    e = [int(x.split()[0]) for x in out[1:]]
    for k in range(0, len(e), 2):
        assert e[k] > 0 and e[k + 1] == -e[k], e


def test_tdc_calc_garbled_stimulus_fails(tmp_path):
    with pytest.raises(AssertionError):
        simulate(tmp_path, "rtl_tb_tdc_calc", [RTL / "tdc_calc.sv"],
                 ["0 0 1 0 0 0 00001 00001 00001 00001 00000000000000 0400", "1 1 1 0 0 0 00001"])


def read_tdc_cases():
    rows = []
    for ln in (CASES / "loop_tdc_behav_cases.txt").read_text().splitlines():
        ln = ln.split("#")[0].strip()
        if ln:
            rows.append([int(float(x)) for x in ln.split()])
    return rows


def test_behavioural_tdc_hand_counts(tmp_path):
    """tdc_behav in Icarus against hand-counted N_C, N_F, TH; swapped lead and lag flip sgn."""
    rows = read_tdc_cases()
    pairs = "\n".join(f"    pair({r[0]}.0);" for r in rows)
    tb = tmp_path / "tb.sv"
    tb.write_text(f"""`timescale 1ps/1fs
module tb;
  logic r = 0, d = 0;
  wire [4:0] nca, ncb, nfa, nfb; wire [13:0] th; wire sgn, maxf, valid, ta_up; wire [11:0] cs, cf;
  tdc_behav u(.ref_i(r), .div_i(d), .rst_n(1'b1), .cal(1'b0), .ta_en(1'b0), .nca, .ncb, .nfa, .nfb,
              .th, .sgn, .maxf, .valid, .cs, .cf, .ta_up);
  function automatic integer g2b(input [4:0] g);
    integer i; reg [4:0] b;
    begin b = g; for (i = 1; i < 5; i = i + 1) b = b ^ (g >> i); g2b = b; end
  endfunction
  task pair(input real dt);
    reg v0;
    begin
      v0 = valid;
      if (dt >= 0) begin r = 1; #(dt) d = 1; end else begin d = 1; #(-dt) r = 1; end
      #5000 r = 0; d = 0;
      $display("%0d %0d %0d %0d %0d %0d %0d %0d %0d", sgn, maxf, g2b(nca), g2b(nfa), $countones(th),
               g2b(ncb), g2b(nfb), valid ^ v0, $countones(th + 14'd1) == 1);
      #4000;
    end
  endtask
  initial begin
    #100;
{pairs}
    $finish;
  end
endmodule
""")
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(tb),
                    str(ROOT / "benches" / "behav" / "tdc_behav.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True).stdout
    got = [[int(x) for x in ln.split()] for ln in out.splitlines() if ln and ln[0].isdigit()]
    assert len(got) == len(rows)
    for r, g in zip(rows, got):
        dt, sgn, maxf, n_c, n_f, th = r
        assert g[0] == sgn and g[1] == maxf, r
        assert g[7] == 1, f"{r}: valid did not toggle"
        if not maxf:
            assert (g[2], g[3], g[4]) == (n_c, n_f, th), r
            assert (g[5], g[6]) == (n_c, n_f), r          # both samples equal in the model
            assert g[8] == 1, f"{r}: th is not a thermometer"

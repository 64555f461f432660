# ============================================================================
# logic_power.py  power of the synthesised logic from OpenSTA
# ============================================================================
import os
import pathlib
import re
import signal
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD_NS = 10.0
SYNTH_S = 900

# Every non-clock net makes 0.1 transitions a clock period. Activities propagated from the inputs
# gave 30-36 mW through the multipliers and adders, against 0.8 mW here, which no plausible
# glitching explains.
ACTIVITY = 0.1


def liberty():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    return f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def default_folder():
    d = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(d) if d else ROOT / "build" / "logic_power"


def synthesise(folder):
    folder.mkdir(parents=True, exist_ok=True)
    # own process group, so that a time-out stops yosys and abc too
    p = subprocess.Popen(["make", "-C", str(ROOT / "rtl"), "synth", f"OUT={folder}", f"LIB={liberty()}"],
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        out, err = p.communicate(timeout=SYNTH_S)
    except subprocess.TimeoutExpired as e:
        os.killpg(p.pid, signal.SIGKILL)
        p.communicate()
        raise RuntimeError(f"synthesis ran past {SYNTH_S} s") from e
    net = folder / "adpll_logic_syn.v"
    if p.returncode != 0 or not net.is_file():
        raise RuntimeError(f"synthesis failed:\n{out[-2000:]}\n{err[-2000:]}")
    return net


def sta_script(netlist):
    return f"""read_liberty {liberty()}
read_verilog {netlist}
link_design adpll_logic
create_clock -name clk -period {PERIOD_NS} [get_ports clk]
create_clock -name tdc_en -period {PERIOD_NS} -waveform {{6.5 7.5}} [get_ports tdc_en]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports {{clk tdc_en}}]]
set_output_delay 0 -clock clk [all_outputs]
set_power_activity -global -activity {ACTIVITY}
report_power -digits 6
report_checks -path_delay max -digits 3
exit
"""


def logic_power_mw(folder=None):
    """Total at the typical Liberty and 100 MHz, mW."""
    folder = pathlib.Path(folder) if folder else default_folder()
    net = synthesise(folder)
    tcl = folder / "power.tcl"
    tcl.write_text(sta_script(net))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                       text=True, timeout=600)
    (folder / "power.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or re.search(r"^Error", p.stdout + p.stderr, re.M):
        raise RuntimeError(f"sta failed, see {folder / 'power.log'}")
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", p.stdout, re.M)
    if not m:
        raise RuntimeError(f"no Total row in report_power, see {folder / 'power.log'}")
    return float(m.group(4)) * 1e3


def main():
    print(f"activity assumed: set_power_activity -global -activity {ACTIVITY} (transitions per "
          f"{PERIOD_NS:g} ns clock period on every non-clock net), typical Liberty", file=sys.stderr)
    sys.path.insert(0, str(ROOT))
    from millv.wave import figure
    figure("power_logic_mw", logic_power_mw())


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # noqa: BLE001 - any failure is a failed bench
        print(f"logic_power: {e}", file=sys.stderr)
        sys.exit(1)

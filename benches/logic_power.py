"""Power of the synthesised loop logic at the kit's typical Liberty, 100 MHz, from OpenSTA.

logic_power_mw(folder=None) synthesises rtl/ (make -C rtl synth: Yosys read_slang, kit cells via
dfflibmap and abc, typical Liberty), reads the netlist into OpenSTA (`sta`) with a 10 ns clock on
clk and returns report_power's total in mW.

Activity assumed: set_power_activity -global -activity 0.1, i.e. every net that is not a clock
makes 0.1 transitions per 10 ns clock period (the clock's own from create_clock). Activities
propagated from the inputs instead were tried and rejected: OpenSTA's density propagation through
the multipliers and adders gives 30-36 mW, far beyond the 0.8 mW of a 0.1 default on every net, and
the two differ by more than any plausible glitching.

Run as a bench it prints power_logic_mw (stdout) and the activity assumed (stderr).
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD_NS = 10.0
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
    """Run the rtl Makefile's synthesis into folder; return the netlist path."""
    folder.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(["make", "-C", str(ROOT / "rtl"), "synth", f"OUT={folder}",
                        f"LIB={liberty()}"], capture_output=True, text=True)
    net = folder / "adpll_logic_syn.v"
    if p.returncode != 0 or not net.is_file():
        raise RuntimeError(f"synthesis failed:\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}")
    return net


def sta_script(netlist):
    return f"""read_liberty {liberty()}
read_verilog {netlist}
link_design adpll_logic
create_clock -name clk -period {PERIOD_NS} [get_ports clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]
set_power_activity -global -activity {ACTIVITY}
report_power -digits 6
report_checks -path_delay max -digits 3
exit
"""


def logic_power_mw(folder=None):
    """Total power of the synthesised adpll_logic at typical Liberty and 100 MHz, in mW."""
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

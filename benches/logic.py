#!/usr/bin/env python3
# ============================================================================
# logic.py  cocotb bench of the loop logic around the plant
# ============================================================================
import argparse
import json
import os
import pathlib
import resource
import subprocess
import sys
import time

ROOT   = pathlib.Path(__file__).resolve().parent.parent
TB     = ROOT / "tests" / "logic"
BEHAV  = ROOT / "benches" / "behav"
LIBC   = ROOT / "build" / "c" / "libbringup.so"

# Every case the bench owes a line for, plant by plant, in the order they run. The plants are
# model/plant.py's measured corners.
CASES = {
    "typ": [
        "reset",
        "register_reset",
        "cold_start_n24", "cold_start_n28", "cold_start_n32",
        "band_search_0", "band_search_0p5", "band_search_0p9", "band_search_1p0",
        "gain_norm",
        "loop_delay",
        "stopped_divider",
        "relock",
        "n_change",
        "temperature_ramp",
        "narrow_mode",
        "cal_error",
        "reserved_n",
        "acquire_phases",
    ],
    "slow": ["cold_start_n24", "cold_start_n28", "cold_start_n32", "acquire_phases"],
    "fast": ["cold_start_n24", "cold_start_n28", "cold_start_n32", "acquire_phases"],
}


def work_dir():
    base = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(base) if base else ROOT / "build" / "logic_bench"


def rtl_sources():
    names = [ln.split("#")[0].strip() for ln in (ROOT / "rtl" / "sources.f").read_text().splitlines()]
    return [ROOT / "rtl" / n for n in names if n]


def build_c():
    out = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "bringup"],
                         capture_output=True, text=True)
    if out.returncode != 0:
        raise RuntimeError(f"make bringup: {out.stdout}{out.stderr}")
    if not LIBC.exists():
        raise FileNotFoundError(LIBC)


def run(corner, cases, work, plusargs=()):
    from cocotb_tools.runner import get_runner

    # The model package must win over benches/model.py.
    sys.path[:0] = [str(TB), str(ROOT)]
    import plant_hook as plant  # noqa: E402

    ts, tf = plant.stage_delays(corner)
    sources = rtl_sources() + [BEHAV / "tdc_behav.sv", TB / "dco_plant.sv", TB / "tb_logic.sv"]
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.jsonl"
    results.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="tb_logic", build_dir=work, always=True,
                 parameters={"TS": f"{ts * 1e12:.4f}", "TF": f"{tf * 1e12:.4f}"},
                 timescale=("1ps", "1fs"), log_file=work / "build.log")
    env = {"PYTHONPATH": os.pathsep.join([str(TB), str(ROOT)]), "LOGIC_WORK": str(work),
           "LOGIC_RESULTS": str(results), "LOGIC_LIBC": str(LIBC), "LOGIC_PLANT": corner,
           "COCOTB_RANDOM_SEED": "1"}
    # The runner judges the results itself when it sees pytest; the bench does that here.
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    runner.test(test_module="cases", hdl_toplevel="tb_logic", build_dir=work, test_dir=work,
                test_filter=r"\.(" + "|".join(cases) + r")$", extra_env=env,
                plusargs=[f"+dco_table={work / 'dco_table.hex'}", *plusargs],
                log_file=work / "sim.log", results_xml=str(work / "results.xml"))
    got = {}
    if results.exists():
        for ln in results.read_text().splitlines():
            row = json.loads(ln)
            got[row["case"]] = row
    return got


def tally(cases, got, log, corner="typ"):
    """Case lines and the failure count; a case without a result line fails."""
    lines, failures = [], 0
    for name in cases:
        row = got.get(name)
        if row is None:
            lines.append(f"case {name} at {corner}: fail (no result, see {log})")
            failures += 1
            continue
        lines.append(f"case {name} at {corner}: {'pass' if row['ok'] else 'fail'} ({row['detail']})")
        failures += 0 if row["ok"] else 1
    return lines, failures


def select(names, corners):
    """Cases to run by plant, in the bench's order; unknown names or corners raise."""
    every = {n for cases in CASES.values() for n in cases}
    unknown = [n for n in names if n not in every] + [c for c in corners if c not in CASES]
    if unknown:
        raise ValueError(f"unknown case or plant: {', '.join(unknown)}")
    plan = {c: [n for n in CASES[c] if n in names] for c in CASES if c in corners}
    plan = {c: cases for c, cases in plan.items() if cases}
    if not plan:
        raise ValueError("no case runs on the plants asked for")
    return plan


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    every = sorted({n for cases in CASES.values() for n in cases})
    ap = argparse.ArgumentParser(description="cocotb bench of the loop logic")
    ap.add_argument("--cases", default=",".join(every), help="comma-separated cases")
    ap.add_argument("--plants", default=",".join(CASES), help="comma-separated plants (corners)")
    ap.add_argument("--plusarg", action="append", default=[],
                    help="simulator plusarg, e.g. +restart_periods=0 (diagnosis only)")
    args = ap.parse_args()
    try:
        plan = select([c for c in args.cases.split(",") if c], [c for c in args.plants.split(",") if c])
    except ValueError as exc:
        sys.exit(str(exc))

    base = work_dir()
    t0 = time.time()
    lines, failures = [], 0
    try:
        build_c()
    except (Exception, SystemExit) as exc:
        print(f"logic bench could not run: {exc}")
        return 2
    for corner, cases in plan.items():
        work = base / corner
        try:
            got = run(corner, cases, work, args.plusarg)
        except (Exception, SystemExit) as exc:   # the bench could not run
            print(f"logic bench could not run at {corner}: {exc}")
            return 2
        if not got:
            print(f"logic bench could not run at {corner}: no case left a result, see {work / 'sim.log'}")
            return 2
        rows, missed = tally(cases, got, work / "sim.log", corner)
        lines += rows
        failures += missed

    print("\n".join(lines))
    print(f"bench time {time.time() - t0:.0f} s wall, {cpu_seconds():.0f} s CPU")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# logic_power.py  power of the synthesised logic from a simulated lock
# ============================================================================
import collections
import os
import pathlib
import re
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD_NS = 10.0
SYNTH_S = 900
BENCH_S = 900
REPLAY_S = 900
STA_S = 600

# ---- activity source -----------------------------------------------------------
CASE = "cold_start_n32"
PLANT = "typ"
ACTIVITY = f"from the gate-level replay of {CASE} ({PLANT} plant), lock to end"
MIN_LOCK_CYCLES = 32

# The old estimate, every non-clock net at 0.1 transitions a clock period, is still printed on
# the same netlist for comparison.
FLAT_ACTIVITY = 0.1

# Every annotatable pin must come from the VCD. A few clock pins and constant nets may stay
# unannotated, never more than this share.
MAX_UNANNOTATED = 0.001

# ---- blocks by instance --------------------------------------------------------
GATED = ("u_gain", "u_search", "u_trim", "u_laps")
GATED_CLOCKS = ("gain_clk", "search_clk", "trim_clk", "laps_clk")
GROUPS = (
    ("gated calibration", GATED),
    ("filter and dither", ("u_dlf", "u_dsm")),
    ("tdc_calc and capture", ("u_calc", "u_capture")),
    ("registers", ("u_regs",)),
    ("sequencer, lock, tracking", ("u_seq", "u_lock", "u_track")),
    ("clock gates", ("gates",)),
    ("top level", ("top",)),
)


class PowerError(RuntimeError):
    pass


def liberty(corner="typ_1p20V_25C"):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PowerError("PDK_ROOT is not set")
    return f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"


def cell_models():
    folder = pathlib.Path(liberty()).parent.parent / "verilog"
    paths = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for path in paths:
        if not path.is_file():
            raise PowerError(f"no cell models at {path}")
    return paths


def default_folder():
    d = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(d) if d else ROOT / "build" / "logic_power"


def run_group(args, timeout, what, **kw):
    """Run in its own process group, so that a time-out stops every child too."""
    p = subprocess.Popen(args, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                         start_new_session=True, **kw)
    try:
        out, err = p.communicate(timeout=timeout)
    except subprocess.TimeoutExpired as e:
        os.killpg(p.pid, signal.SIGKILL)
        p.communicate()
        raise PowerError(f"{what} ran past {timeout} s") from e
    return p.returncode, out, err


def synthesise(folder):
    folder.mkdir(parents=True, exist_ok=True)
    rc, out, err = run_group(["make", "-C", str(ROOT / "rtl"), "synth", f"OUT={folder}",
                              f"LIB={liberty()}"], SYNTH_S, "synthesis")
    net = folder / "adpll_logic_syn.v"
    if rc != 0 or not net.is_file():
        raise PowerError(f"synthesis failed:\n{out[-2000:]}\n{err[-2000:]}")
    return net


# ============================================================================
# port record of the logic bench
# ============================================================================

Record = collections.namedtuple("Record", "inputs outputs events lock_ps end_ps")


def record(folder):
    """Run the bench's cold start with +record and return the record file."""
    folder = pathlib.Path(folder).resolve()
    path = folder / "ports.rec"
    path.unlink(missing_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(folder / "bench"), PYTHONPATH=str(ROOT))
    rc, out, err = run_group([sys.executable, str(ROOT / "benches" / "logic.py"), "--cases", CASE,
                              "--plants", PLANT, f"--plusarg=+record={path}"], BENCH_S,
                             "logic bench", env=env, cwd=str(ROOT))
    (folder / "bench.log").write_text(out + err)
    if rc != 0 or not re.search(rf"^case {CASE} at {PLANT}: pass", out, re.M):
        raise PowerError(f"{CASE} did not pass at {PLANT}, see {folder / 'bench.log'}")
    if not path.is_file():
        raise PowerError(f"the bench left no record at {path}")
    return path


def parse_fields(line, key):
    words = line.split()
    if not words or words[0] != key or len(words) < 2:
        raise PowerError(f"record: expected the '{key}' field list, read {line[:60]!r}")
    fields = []
    for word in words[1:]:
        m = re.fullmatch(r"([A-Za-z_]\w*):([1-9]\d*)", word)
        if not m:
            raise PowerError(f"record: bad field {word!r}")
        fields.append((m.group(1), int(m.group(2))))
    return fields


def read_record(path):
    """Fields, events (time ps, input bits, output bits), lock and end times; any flaw raises."""
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise PowerError(f"record {path}: {len(lines)} lines")
    inputs, outputs = parse_fields(lines[0], "in"), parse_fields(lines[1], "out")
    width_in, width_out = sum(w for _, w in inputs), sum(w for _, w in outputs)
    bits_in = re.compile(rf"[01xz]{{{width_in}}}")
    bits_out = re.compile(rf"[01xz]{{{width_out}}}")
    events, lock_ps, end_ps, last = [], None, None, 0.0
    for k, line in enumerate(lines[2:], start=3):
        words = line.split()
        if end_ps is not None:
            raise PowerError(f"record {path}:{k}: text after the end line")
        if len(words) == 2 and words[0] in ("lock", "end"):
            t = float(words[1])
            if t < last:
                raise PowerError(f"record {path}:{k}: time goes back")
            if words[0] == "lock":
                if lock_ps is not None:
                    raise PowerError(f"record {path}:{k}: second lock line")
                lock_ps = t
            else:
                end_ps = t
            continue
        if len(words) != 3 or not bits_in.fullmatch(words[1]) or not bits_out.fullmatch(words[2]):
            raise PowerError(f"record {path}:{k}: unreadable event {line[:80]!r}")
        try:
            t = float(words[0])
        except ValueError:
            raise PowerError(f"record {path}:{k}: bad time {words[0]!r}") from None
        if t < last:
            raise PowerError(f"record {path}:{k}: time goes back")
        last = t
        events.append((t, words[1], words[2]))
    if end_ps is None:
        raise PowerError(f"record {path}: no end line (run cut short)")
    if lock_ps is None:
        raise PowerError(f"record {path}: the sequencer never showed LOCKED")
    clock = [n for n, _ in inputs].index("clk") if "clk" in dict(inputs) else None
    if clock is None:
        raise PowerError(f"record {path}: no clk field")
    rises = sum(1 for a, b in zip(events, events[1:]) if a[1][clock] == "0" and b[1][clock] == "1"
                and b[0] >= lock_ps)
    if rises < MIN_LOCK_CYCLES:
        raise PowerError(f"record {path}: {rises} clock cycles after lock, {MIN_LOCK_CYCLES} needed")
    return Record(inputs, outputs, events, lock_ps, end_ps)


# ============================================================================
# gate-level replay
# ============================================================================

def write_stimulus(rec, path):
    """One line an event: time in fs, dump flag, check flag, inputs, expected outputs, known mask.
    Outputs are checked before each rising clock edge, where the RTL recorded them settled."""
    clock = [n for n, _ in rec.inputs].index("clk")
    dumping, checks, prev = False, 0, None
    with open(path, "w") as f:
        for t, bits_in, bits_out in rec.events:
            dump = 0
            if not dumping and t >= rec.lock_ps:
                dumping, dump = True, 1
            rise = prev is not None and prev[clock] == "0" and bits_in[clock] == "1"
            checks += rise
            mask = "".join("1" if b in "01" else "0" for b in bits_out)
            known = "".join(b if b in "01" else "0" for b in bits_out)
            f.write(f"{round(t * 1000)} {dump} {int(rise)} {bits_in} {known} {mask}\n")
            prev = bits_in
    return checks


def replay_bench(rec, stim, vcd):
    width_in, width_out = sum(w for _, w in rec.inputs), sum(w for _, w in rec.outputs)
    ports, hi = [], width_in
    for name, w in rec.inputs:
        ports.append(f".{name}(stim_in[{hi - 1}:{hi - w}])" if w > 1 else f".{name}(stim_in[{hi - 1}])")
        hi -= w
    hi = width_out
    for name, w in rec.outputs:
        ports.append(f".{name}(dut_out[{hi - 1}:{hi - w}])" if w > 1 else f".{name}(dut_out[{hi - 1}])")
        hi -= w
    names = ", ".join(n for n, _ in rec.outputs)
    return f"""`timescale 1ps / 1fs
module tb_replay;
    logic [{width_in - 1}:0]  stim_in = '0, stim_in_next;
    logic [{width_out - 1}:0] expect_out, known;
    wire  [{width_out - 1}:0] dut_out;
    longint                   t_fs;
    int                       fd, got, dump, check, compared = 0, mismatches = 0;

    adpll_logic u_dut ({", ".join(ports)});

    initial begin
        fd = $fopen("{stim}", "r");
        if (fd == 0) $fatal(1, "no stimulus");
        forever begin
            got = $fscanf(fd, "%d %d %d %b %b %b\\n", t_fs, dump, check, stim_in_next, expect_out, known);
            if (got != 6) break;
            if (t_fs * 1.0e-3 > $realtime) #(t_fs * 1.0e-3 - $realtime);
            if (dump) begin
                $display("DUMP %0.3f", $realtime);
                $dumpfile("{vcd}");
                $dumpvars(0, u_dut);
            end
            if (check) begin
                compared++;
                if (((dut_out ^ expect_out) & known) !== '0) begin
                    mismatches++;
                    if (mismatches <= 10)
                        $display("MISMATCH %0.3f ps got %b expected %b known %b ({names})", $realtime,
                                 dut_out, expect_out, known);
                end
            end
            stim_in = stim_in_next;
        end
        $dumpflush;
        $display("REPLAYED %0d checks %0d mismatches at %0.3f ps", compared, mismatches, $realtime);
        $finish;
    end
endmodule
"""


def replay(folder, rec, netlist):
    """Replay the record on the netlist; the outputs must agree with the RTL at every edge."""
    stim, vcd = folder / "replay.stim", folder / "lock.vcd"
    vcd.unlink(missing_ok=True)
    checks = write_stimulus(rec, stim)
    tb = folder / "tb_replay.sv"
    tb.write_text(replay_bench(rec, stim, vcd))
    image = folder / "replay.vvp"
    rc, out, err = run_group(["iverilog", "-g2012", "-s", "tb_replay", "-o", str(image), str(tb),
                              str(netlist), *map(str, cell_models())], REPLAY_S, "iverilog")
    if rc != 0:
        raise PowerError(f"iverilog on the netlist failed:\n{(out + err)[-3000:]}")
    rc, out, err = run_group(["vvp", "-n", str(image)], REPLAY_S, "replay", cwd=str(folder))
    (folder / "replay.log").write_text(out + err)
    return check_replay(out + err, checks, vcd)


def check_replay(log, checks, vcd):
    m = re.search(r"^REPLAYED (\d+) checks (\d+) mismatches", log, re.M)
    if not m:
        raise PowerError("the replay did not finish (no REPLAYED line)")
    compared, mismatches = int(m.group(1)), int(m.group(2))
    if compared != checks or compared == 0:
        raise PowerError(f"the replay checked {compared} edges of {checks}")
    if mismatches:
        first = "\n".join(re.findall(r"^MISMATCH.*$", log, re.M)[:3])
        raise PowerError(f"the netlist disagrees with the RTL at {mismatches} of {compared} edges:\n{first}")
    if not re.search(r"^DUMP ", log, re.M) or not vcd.is_file() or vcd.stat().st_size == 0:
        raise PowerError("the replay wrote no VCD")
    return compared


def vcd_transitions(path, scope, names):
    """Transitions of one-bit nets of a scope (dotted) and the time span, in the file's units."""
    wanted, ids, counts, last = set(names), {}, {}, {}
    stack, t_first, t_last, body = [], None, None, False
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words:
                continue
            if not body:
                if words[0] == "$scope":
                    stack.append(words[2])
                elif words[0] == "$upscope":
                    stack.pop()
                elif words[0] == "$var" and ".".join(stack) == scope and words[4] in wanted:
                    if words[2] != "1":
                        raise PowerError(f"VCD {path}: {words[4]} is {words[2]} bits wide")
                    ids[words[3]] = words[4]
                elif words[0] == "$enddefinitions":
                    body = True
                continue
            head = words[0]
            if head.startswith("#"):
                try:
                    t_last = int(head[1:])
                except ValueError:
                    raise PowerError(f"VCD {path}: bad time {head!r}") from None
                t_first = t_last if t_first is None else t_first
            elif head[0] in "01xzXZ" and head[1:] in ids:
                name = ids[head[1:]]
                if name in last and last[name] != head[0]:
                    counts[name] = counts.get(name, 0) + 1
                last[name] = head[0]
    missing = wanted - set(ids.values())
    if not body or missing:
        raise PowerError(f"VCD {path}: no {', '.join(sorted(missing)) or 'value section'} in {scope}")
    if t_first is None or t_last <= t_first:
        raise PowerError(f"VCD {path}: no time span")
    return {n: counts.get(n, 0) for n in names}, t_last - t_first


# ============================================================================
# OpenSTA
# ============================================================================

def sta_script(netlist, vcd=None, instances=None, open_gates=False):
    lines = [f"read_liberty {liberty()}", f"read_verilog {netlist}", "link_design adpll_logic",
             f"create_clock -name clk -period {PERIOD_NS} [get_ports clk]",
             f"create_clock -name tdc_en -period {PERIOD_NS} -waveform {{6.5 7.5}} [get_ports tdc_en]",
             "set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports {clk tdc_en}]]",
             "set_output_delay 0 -clock clk [all_outputs]"]
    if vcd:
        lines += [f"read_vcd -scope tb_replay/u_dut {vcd}", "report_activity_annotation",
                  "report_net -digits 4 clk"]
        if open_gates:
            nets = " ".join(GATED_CLOCKS)
            lines += [f"set_power_activity -pins [get_pins -of_objects [get_nets {{{nets}}}]] "
                      "-activity 2 -duty 0.5"]
    else:
        lines += [f"set_power_activity -global -activity {FLAT_ACTIVITY}"]
    lines += ["report_power -digits 6"]
    if instances:
        lines += [f"report_power -digits 6 -instances [get_cells *] > {instances}"]
    return "\n".join(lines) + "\nexit\n"


def run_sta(folder, name, script):
    tcl = folder / f"{name}.tcl"
    tcl.write_text(script)
    rc, out, err = run_group(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], STA_S, "sta")
    log = out + err
    (folder / f"{name}.log").write_text(log)
    if rc != 0 or re.search(r"^Error", log, re.M):
        raise PowerError(f"sta failed, see {folder / f'{name}.log'}")
    return log


def total_mw(log):
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log, re.M)
    if not m:
        raise PowerError("no Total row in report_power")
    try:
        return float(m.group(4)) * 1e3
    except ValueError:
        raise PowerError(f"unreadable Total row: {m.group(0)!r}") from None


def power_groups(log):
    """report_power's rows by cell group, mW."""
    rows = {}
    for name in ("Sequential", "Combinational", "Clock", "Macro", "Pad"):
        m = re.search(rf"^{name}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log, re.M)
        if m:
            rows[name] = float(m.group(4)) * 1e3
    return rows


def clock_net(log):
    """Load of the ungated clock net, pF. A port drives it, so report_power leaves it out."""
    m = re.search(r"^Net clk\s*\n(?:.*\n)*?\s*Total capacitance:\s*([\d.]+)-([\d.]+)", log, re.M)
    if not m:
        raise PowerError("report_net gave no capacitance for clk")
    return float(m.group(1)), float(m.group(2))


def check_annotation(log):
    """Annotated pin count from read_vcd, checked against report_activity_annotation."""
    m = re.search(r"^Annotated (\d+) pin activities", log, re.M)
    if not m:
        raise PowerError("read_vcd printed no annotation count")
    annotated = int(m.group(1))
    if re.search(r"Warning.*(vcd period|no vcd transitions|VCD max time)", log):
        raise PowerError("read_vcd warned about the clock or the time span: "
                         + re.search(r"^Warning.*$", log, re.M).group(0))
    vcd = re.search(r"^vcd\s+(\d+)", log, re.M)
    unannotated = re.search(r"^unannotated\s+(\d+)", log, re.M)
    if not vcd or not unannotated:
        raise PowerError("report_activity_annotation has no vcd or unannotated row")
    n_vcd, n_none = int(vcd.group(1)), int(unannotated.group(1))
    if annotated == 0 or n_vcd == 0:
        raise PowerError("no pin was annotated from the VCD")
    if n_none > MAX_UNANNOTATED * (n_vcd + n_none):
        raise PowerError(f"{n_none} pins unannotated against {n_vcd} from the VCD")
    return annotated, n_vcd, n_none


# ============================================================================
# power by block
# ============================================================================

def instance_power(path):
    """Total power of each instance, W, from report_power -instances."""
    rows = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 5:
            try:
                rows[words[4]] = float(words[3])
            except ValueError:
                continue
    if not rows:
        raise PowerError(f"no instance rows in {path}")
    return rows


def rtl_drivers():
    """Top-level signal of adpll_logic.sv -> instance that drives it."""
    outputs = {}
    for f in (ROOT / "rtl").glob("*.sv"):
        text = f.read_text()
        m = re.search(r"^module\s+(\w+)", text, re.M)
        if m:
            outputs[m.group(1)] = set(re.findall(r"^\s*output\s+logic\b[^;,)]*?(\w+)\s*[,)]?\s*(?://.*)?$",
                                                 text, re.M))
    top = (ROOT / "rtl" / "adpll_logic.sv").read_text()
    drivers = {}
    for module, inst, body in re.findall(r"^\s*(\w+)\s+(?:#\(.*?\)\s*)?(u_\w+)\s*\((.*?)\);", top,
                                         re.M | re.S):
        for port, expr in re.findall(r"\.(\w+)\s*(?:\(\s*([^()]*?)\s*\))?\s*(?=[,)]|$)", body):
            expr = expr or port
            if port in outputs.get(module, ()) and re.fullmatch(r"\w+", expr):
                drivers[expr] = inst
    return drivers


def netlist_cells(netlist):
    """(type, name, {pin: net}) of each cell, and net aliases from assign lines."""
    text = pathlib.Path(netlist).read_text()
    cells = []
    for typ, name, body in re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        pins = {p: n.strip() for p, n in re.findall(r"\.(\w+)\((.*?)\)\s*(?:,|$)", body, re.M)}
        cells.append((typ, name.lstrip("\\"), pins))
    return cells


def output_pins():
    """Output pins of every kit cell, from the Liberty."""
    outs, cell = collections.defaultdict(set), None
    pin = None
    for line in open(liberty()):
        m = re.match(r"\s*cell\s*\(\s*\"?(\w+)", line)
        if m:
            cell = m.group(1)
            continue
        m = re.match(r"\s*pin\s*\(\s*\"?(\w+)", line)
        if m:
            pin = m.group(1)
            continue
        if cell and pin and re.match(r"\s*direction\s*:\s*\"?output", line):
            outs[cell].add(pin)
    return outs


def block_of_net(net, drivers):
    name = net.lstrip("\\")
    if "." in name:
        return name.split(".")[0]
    return drivers.get(re.sub(r"\s*\[.*", "", name))


def blocks(netlist):
    """Instance -> block: flops by the signal on Q, the gates by name, logic by the flops it feeds."""
    drivers = rtl_drivers()
    outs = output_pins()
    cells = netlist_cells(netlist)
    driver_of, label = {}, {}
    for typ, name, pins in cells:
        for p in outs.get(typ, ()):
            if p in pins:
                driver_of[pins[p]] = name
    sinks = collections.defaultdict(list)
    for typ, name, pins in cells:
        for p, net in pins.items():
            if p not in outs.get(typ, ()):
                sinks[name].append(net)
    sequential = set()
    for typ, name, pins in cells:
        if typ.startswith("sg13g2_lgcp"):
            label[name] = "gates"
            sequential.add(name)
        elif "Q" in pins:
            label[name] = block_of_net(pins["Q"], drivers) or "top"
            sequential.add(name)
    # combinational cells take the block of every register they feed; more than one is shared
    reach = collections.defaultdict(set)
    for name in sequential:
        stack = [driver_of.get(n) for n in sinks[name]]
        while stack:
            cell = stack.pop()
            if cell is None or cell in sequential or label[name] in reach[cell]:
                continue
            reach[cell].add(label[name])
            stack.extend(driver_of.get(n) for n in sinks[cell])
    for typ, name, pins in cells:
        if name not in label:
            got = reach.get(name, set())
            label[name] = got.pop() if len(got) == 1 else ("shared" if got else "top")
    return label


def by_block(instances, label):
    sums = collections.Counter()
    for inst, watts in instances.items():
        sums[label.get(inst, "unknown")] += watts * 1e3
    rows = []
    for group, members in GROUPS:
        rows.append((group, sum(sums.pop(m, 0.0) for m in members)))
    rows.append(("shared logic", sums.pop("shared", 0.0)))
    rows.append(("other", sum(sums.values())))
    return rows


# ============================================================================
# entry
# ============================================================================

def measure(folder):
    from logic import cpu_seconds
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    t0, c0 = time.time(), cpu_seconds()
    net = synthesise(folder)
    rec = read_record(record(folder))
    edges = replay(folder, rec, net)
    log = run_sta(folder, "power_vcd", sta_script(net, folder / "lock.vcd", folder / "instances.txt"))
    annotated, n_vcd, n_none = check_annotation(log)
    total = total_mw(log)
    flat = total_mw(run_sta(folder, "power_flat", sta_script(net)))
    opened = total_mw(run_sta(folder, "power_open", sta_script(net, folder / "lock.vcd", open_gates=True)))
    toggles, span = vcd_transitions(folder / "lock.vcd", "tb_replay.u_dut", ("clk",) + GATED_CLOCKS)
    cycles = span * 1e-15 / (PERIOD_NS * 1e-9)
    if abs(toggles["clk"] - 2 * cycles) > 2:
        raise PowerError(f"VCD holds {toggles['clk']} clk transitions over {cycles:.1f} cycles")
    rows = by_block(instance_power(folder / "instances.txt"), blocks(net))
    return dict(total=total, flat=flat, groups=power_groups(log), blocks=rows, annotated=annotated,
                clock_pf=clock_net(log), opened=opened, cycles=cycles,
                gated_toggles=sum(toggles[n] for n in GATED_CLOCKS),
                vcd_pins=n_vcd, unannotated=n_none, edges=edges,
                wall=time.time() - t0, cpu=cpu_seconds() - c0)


def summary(res):
    lines = [f"activity {ACTIVITY}: {res['cycles']:.1f} cycles, {res['annotated']} pins annotated "
             f"({res['vcd_pins']} from the VCD, {res['unannotated']} unannotated), netlist agreed with "
             f"the RTL at {res['edges']} edges",
             f"gated clocks in the VCD: {res['gated_toggles']} transitions",
             "power by cell group: " + ", ".join(f"{k} {v:.3f} mW" for k, v in res["groups"].items()),
             "power by block:"]
    lines += [f"  {name:28s} {mw:8.3f} mW" for name, mw in res["blocks"]]
    low, high = res["clock_pf"]
    lines += [f"clk net {low:.2f}-{high:.2f} pF of pins, driven by the port and left out of the total "
              f"(C V^2 f gives {low * 1.44 * 0.1:.2f}-{high * 1.44 * 0.1:.2f} mW at 1.2 V), no clock tree",
              f"same lock with the four gated clocks toggling as clk: {res['opened']:.3f} mW",
              f"same netlist at a flat activity of {FLAT_ACTIVITY}: {res['flat']:.3f} mW",
              f"logic power {res['total']:.3f} mW in {res['wall']:.0f} s wall, {res['cpu']:.0f} s CPU"]
    return "\n".join(lines)


def logic_power_mw(folder=None):
    """Total at the typical Liberty and 100 MHz from the activity of a simulated lock, mW."""
    folder = pathlib.Path(folder) if folder else default_folder()
    res = measure(folder)
    text = summary(res)
    (folder / "summary.txt").write_text(text + "\n")
    print(text, file=sys.stderr)
    return res["total"]


def main():
    sys.path.insert(0, str(ROOT))
    from millv.wave import figure
    figure("power_logic_mw", logic_power_mw())


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # noqa: BLE001 - any failure is a failed bench
        print(f"logic_power: {e}", file=sys.stderr)
        sys.exit(1)

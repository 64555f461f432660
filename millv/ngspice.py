# ============================================================================
# ngspice.py  ngspice runs, corner headers and bench context
# ============================================================================
import os
import pathlib
import re
import subprocess
import threading
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mill-vernier.limits.toml"
MODELS = "{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
STDCELL = "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ngspice carries on after many of these, so any one of them voids the run.
FATAL = ("error", "singular matrix", "timestep too small", "no such", "unknown subckt",
         "could not find", "aborted", "failed")


class SimError(RuntimeError):
    """A run that stopped early or logged an error."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    return root


def spiceinit():
    """The .spiceinit of a run folder."""
    osdi = pathlib.Path(pdk_root()) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {p}" for p in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
              for p in [osdi / p]]
    return "\n".join(lines) + "\n"


def corners():
    with open(LIMITS, "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def lib_sections(path):
    """Section names of a kit .lib file, in lower case."""
    return {ln.split()[1].lower() for ln in pathlib.Path(path).read_text(errors="replace").splitlines()
            if ln.lower().startswith(".lib ") and len(ln.split()) > 1}


def check_sections(models, wanted):
    for lib, section in wanted:
        if section.lower() not in lib_sections(f"{models}/{lib}"):
            raise SimError(f"{lib} has no section {section}")


def corner_header(name, mismatch=False, seed=1, mos=None, passives=None, vdd=None, vcc=None):
    """Header of a locked corner, as signoff writes it, or of a crossing when an override is given."""
    c = corners()[name]
    models = MODELS.format(pdk=pdk_root())
    mm = "_mismatch" if mismatch else ""
    proc = mos or c["process"]
    rch = {k: passives or c.get(k, "typ") for k in ("res", "cap", "hbt")}
    params = dict(c.get("params", {}))
    if vcc is not None:
        params["vcc"] = float(vcc)
    supply = c["vdd"] if vdd is None else float(vdd)

    # crossing: every overridden name must be a section of the kit
    if mos:
        check_sections(models, [("cornerMOSlv.lib", f"mos_{mos}{mm}"), ("cornerMOShv.lib", f"mos_{mos}"),
                                ("cornerDIO.lib", f"dio_{mos}")])
    if passives:
        check_sections(models, [(f"corner{k.upper()}.lib", f"{k}_{passives}{mm}") for k in ("res", "cap", "hbt")])
    moved = [f"{k} {v}" for k, v in (("mos", mos), ("passives", passives), ("vdd", vdd), ("vcc", vcc))
             if v is not None]

    out = [f"* corner {name}" + (f", crossing {', '.join(moved)}" if moved else ""),
           f".lib {models}/cornerMOSlv.lib mos_{proc}{mm}",
           f".lib {models}/cornerMOShv.lib mos_{proc}",
           f".lib {models}/cornerRES.lib res_{rch['res']}{mm}",
           f".lib {models}/cornerCAP.lib cap_{rch['cap']}{mm}",
           f".lib {models}/cornerHBT.lib hbt_{rch['hbt']}{mm}",
           f".lib {models}/cornerDIO.lib dio_{'tt' if proc == 'tt' else proc}",
           f".option seed={seed}",
           f".temp {c['temp']}",
           f".param vdd={supply}"]
    out += [f".param {k}={v}" for k, v in params.items()]
    return "\n".join(out) + "\n"


def deck_sections(text):
    """{title: lines} of a deck cut at its '* ---- title ----' rules, in order; the head under ''."""
    out, name = {"": []}, ""
    for ln in text.splitlines():
        m = re.match(r"^\* ---- (.+?) -+\s*$", ln)
        if m:
            name = m.group(1)
            out[name] = []
        out[name].append(ln)
    return out


def header_from_env():
    """Corner header from signoff, or None outside it."""
    h = os.environ.get("SIGNOFF_HEADER")
    return pathlib.Path(h).read_text() if h else None


def stdcell_include():
    return f".include {STDCELL.format(pdk=pdk_root())}\n"


def write_init(folder):
    """.spiceinit, replaced whole: runs side by side in one folder read it as they start."""
    init, text = folder / ".spiceinit", spiceinit()
    if init.is_file() and init.read_text() == text:
        return
    tmp = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    tmp.write_text(text)
    os.replace(tmp, init)


# Runs yield to the loop's transistor runs, the longest under sign-off, which share the cores with
# every other bench; nice changes no result.
NICE_BACKGROUND = 10


def run(deck, folder, name="run", timeout_s=None, nice=NICE_BACKGROUND):
    """Run deck in batch as folder/name.sp and return the log text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        cmd = ["ngspice", "-b", f"{name}.sp", "-o", log.name]
        if nice:
            cmd = ["nice", "-n", str(nice)] + cmd
        p = subprocess.run(cmd, cwd=folder, env=env,
                           stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           timeout=timeout_s)
    except subprocess.TimeoutExpired as e:
        raise SimError(f"{folder}/{name}: ngspice ran past {timeout_s} s") from e
    text = log.read_text(errors="replace") if log.exists() else ""
    text += p.stdout.decode(errors="replace")
    if p.returncode != 0:
        raise SimError(f"{folder}/{name}: ngspice exit {p.returncode}\n{tail(text)}")
    bad = [ln for ln in text.splitlines() if is_fatal(ln)]
    if bad:
        raise SimError(f"{folder}/{name}: " + "; ".join(bad[:5]))
    return text


def is_fatal(line):
    low = line.lower()
    if low.startswith(("warning", "note")) or "fatal" in low and "nonfatal" in low:
        return False
    return any(k in low for k in FATAL)


def tail(text, n=20):
    return "\n".join(text.splitlines()[-n:])


def crossing_from_env():
    """Overrides of a standalone run from $MOS, $PASSIVES, $VDD and $VCC (a corner crossing)."""
    out = {k.lower(): os.environ[k] for k in ("MOS", "PASSIVES", "VDD", "VCC") if os.environ.get(k)}
    for k in ("vdd", "vcc"):
        if k in out:
            out[k] = float(out[k])
    return out


class Context:
    """Corner, netlist and run folder, from signoff or from $CORNER, $SEED, $TEMP, a crossing's overrides
    and $SIGNOFF_DIR."""

    def __init__(self, bench, cells, corner=None):
        self.under_signoff = bool(os.environ.get("SIGNOFF_HEADER"))
        if self.under_signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.seed = os.environ.get("SIGNOFF_SEED") or None
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        else:
            self.corner = corner or os.environ.get("CORNER", "typ")
            self.seed = os.environ.get("SEED") or None
            crossing = crossing_from_env()
            self.header = corner_header(self.corner, mismatch=bool(self.seed), seed=int(self.seed or 1),
                                        **crossing)
            temp = os.environ.get("TEMP")
            if temp:
                self.header = self.header.replace(f".temp {corners()[self.corner]['temp']}", f".temp {temp}")
            self.temp = float(temp or corners()[self.corner]["temp"])
            self.netlist = stdcell_include() + "".join(
                (ROOT / "spice" / f"{c}.sp").read_text() for c in cells)
            self.folder = ROOT / "build" / bench / (self.corner + (f"_s{self.seed}" if self.seed else "")
                                                    + (f"_t{temp}" if temp else "")
                                                    + "".join(f"_{k}-{v}" for k, v in crossing.items()))
            # a standalone run may name its own folder, as under signoff, to keep runs side by side apart
            if os.environ.get("SIGNOFF_DIR"):
                self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.nice = NICE_BACKGROUND
        c = corners()[self.corner]
        self.vdd = float(os.environ.get("SIGNOFF_VDD", c["vdd"]))
        self.vcc = float(os.environ.get("SIGNOFF_VCC", c.get("params", {}).get("vcc", 1.5)))
        if not self.under_signoff:
            self.vdd = float(crossing.get("vdd", self.vdd))
            self.vcc = float(crossing.get("vcc", self.vcc))

    def deck(self, title, body, includes=()):
        """Title, header, netlist, level includes and body as one deck."""
        inc = "".join(f".include {ROOT / p}\n" for p in includes)
        return f"{title}\n{self.header}\n{self.netlist}\n{inc}\n{body}\n.end\n"

    def run(self, name, title, body, includes=(), timeout_s=None):
        return run(self.deck(title, body, includes), self.folder, name=name, timeout_s=timeout_s,
                   nice=self.nice)

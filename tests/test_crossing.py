# ============================================================================
# test_crossing.py  corner crossings of standalone runs
# ============================================================================
import pytest

from millv import ngspice

CROSSING = ("MOS", "PASSIVES", "VDD", "VCC", "TEMP", "SEED")


@pytest.fixture
def standalone(monkeypatch, tmp_path):
    for k in CROSSING + ("CORNER", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    return monkeypatch


def expected(models, first, mos, res, dio, temp, vdd, vcc):
    return "\n".join([
        first,
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{res}",
        f".lib {models}/cornerHBT.lib hbt_{res}",
        f".lib {models}/cornerDIO.lib dio_{dio}",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vcc={vcc}"]) + "\n"


def test_locked_corner_unchanged():
    models = ngspice.MODELS.format(pdk=ngspice.pdk_root())
    assert ngspice.corner_header("slow") == expected(models, "* corner slow", "ss", "wcs", "ss", 125, 1.14, 1.425)


@pytest.mark.parametrize("env, header, folder", [
    ({"CORNER": "fast", "TEMP": "125", "VDD": "1.14", "VCC": "1.425"},
     ("* corner fast, crossing vdd 1.14, vcc 1.425", "ff", "bcs", "ff", 125, 1.14, 1.425),
     "fast_t125_vdd-1.14_vcc-1.425"),
    ({"CORNER": "slow", "PASSIVES": "bcs"},
     ("* corner slow, crossing passives bcs", "ss", "bcs", "ss", 125, 1.14, 1.425), "slow_passives-bcs"),
    ({"CORNER": "typ", "MOS": "ff"},
     ("* corner typ, crossing mos ff", "ff", "typ", "ff", 27, 1.2, 1.5), "typ_mos-ff"),
])
def test_crossing_header(standalone, env, header, folder):
    for k, v in env.items():
        standalone.setenv(k, v)
    ctx = ngspice.Context("crossing", [])
    models = ngspice.MODELS.format(pdk=ngspice.pdk_root())
    assert ctx.header == expected(models, *header)
    assert (ctx.vdd, ctx.vcc, ctx.temp) == (header[5], header[6], float(header[4]))
    assert ctx.folder.name == folder


def test_standalone_run_folder_from_signoff_dir(standalone, tmp_path):
    standalone.setenv("CORNER", "slow")
    assert ngspice.Context("crossing", []).folder.name == "slow"
    standalone.setenv("SIGNOFF_DIR", str(tmp_path / "mine"))
    ctx = ngspice.Context("crossing", [])
    assert ctx.folder == tmp_path / "mine" and ctx.folder.is_dir()


@pytest.mark.parametrize("name", ["MOS", "PASSIVES"])
def test_wrong_name_fails(standalone, name):
    standalone.setenv("CORNER", "typ")
    standalone.setenv(name, "nokit")
    with pytest.raises(ngspice.SimError, match="nokit"):
        ngspice.Context("crossing", [])


def test_garbled_supply_fails(standalone):
    standalone.setenv("VDD", "1.1.4")
    with pytest.raises(ValueError):
        ngspice.Context("crossing", [])


def test_signoff_ignores_overrides(standalone, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* signoff header\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("")
    for k, v in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path / "run",
                 "SIGNOFF_CORNER": "fast", "SIGNOFF_TEMP": "-40", "MOS": "nokit", "VDD": "0.9"}.items():
        standalone.setenv(k, str(v))
    ctx = ngspice.Context("crossing", [])
    assert ctx.header == "* signoff header\n"
    assert (ctx.vdd, ctx.vcc) == (1.26, 1.575)

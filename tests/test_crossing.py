# ============================================================================
# test_crossing.py  corner crossings of standalone runs
# ============================================================================
import pytest

from millv import ngspice

CROSSING = ("MOS", "PASSIVES", "VDD", "VCC", "TEMP", "SEED")


@pytest.fixture
def standalone(monkeypatch, tmp_path):
    for k in CROSSING + ("CORNER", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_VCC"):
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


def test_fast_hot_low_supply(standalone):
    standalone.setenv("CORNER", "fast")
    standalone.setenv("TEMP", "125")
    standalone.setenv("VDD", "1.14")
    standalone.setenv("VCC", "1.425")
    ctx = ngspice.Context("crossing", [])
    models = ngspice.MODELS.format(pdk=ngspice.pdk_root())
    assert ctx.header == expected(models, "* corner fast, crossing vdd 1.14, vcc 1.425",
                                  "ff", "bcs", "ff", 125, 1.14, 1.425)
    assert (ctx.vdd, ctx.vcc, ctx.temp) == (1.14, 1.425, 125.0)
    assert ctx.folder.name == "fast_t125_vdd-1.14_vcc-1.425"


def test_passives_against_transistors(standalone):
    standalone.setenv("CORNER", "slow")
    standalone.setenv("PASSIVES", "bcs")
    ctx = ngspice.Context("crossing", [])
    models = ngspice.MODELS.format(pdk=ngspice.pdk_root())
    assert ctx.header == expected(models, "* corner slow, crossing passives bcs",
                                  "ss", "bcs", "ss", 125, 1.14, 1.425)
    assert (ctx.vdd, ctx.vcc) == (1.14, 1.425)


def test_mos_against_corner(standalone):
    standalone.setenv("CORNER", "typ")
    standalone.setenv("MOS", "ff")
    ctx = ngspice.Context("crossing", [])
    models = ngspice.MODELS.format(pdk=ngspice.pdk_root())
    assert ctx.header == expected(models, "* corner typ, crossing mos ff", "ff", "typ", "ff", 27, 1.2, 1.5)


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

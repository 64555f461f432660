# ============================================================================
# plant_hook.py  model plant as tables for the logic bench
# ============================================================================
import numpy as np

from model import plant

T_NOMINAL = plant.T_NOM


def tdc(corner):
    """The corner's TDC: R and T_f / R as measured."""
    fig = plant.figures(corner)
    return plant.Tdc(r_s=fig["r_s"], tf_over_r=fig["tf_over_r"])


def dco(corner, offset_steps=None, f_target=3.2e9, k_fine=None, drift=plant.TYP["drift"]):
    """Parametric DCO of the corner's figures at 3.2 GHz; offset_steps puts f_target that many band
    steps above the band that holds f_target, at fine 128."""
    fig = plant.figures(corner)
    k_fine = fig["k_fine"] if k_fine is None else k_fine
    if offset_steps is None:
        return plant.Dco.parametric(band=fig["band"], fine=fig["fine"], k_fine=k_fine,
                                    band_step=fig["band_step"], drift=drift)
    step = fig["band_step"]
    band = fig["band"] + round(np.log(f_target / 3.2e9) / np.log1p(step))
    return plant.Dco.parametric(f_lock=f_target / (1 + step) ** offset_steps, band=band, fine=128,
                                k_fine=k_fine, band_step=step, drift=drift)


def stage_delays(corner):
    """Slow and fast ring stage delays (s)."""
    t = tdc(corner)
    return t.t_s, t.t_f


def r_s(corner):
    return tdc(corner).r_s


def table(model_dco):
    """Hz at every band * 256 + fine, at the DCO's own temperature."""
    fine = np.arange(256) / plant.FINE_MAX
    return (model_dco.f_lo[:, None] + (model_dco.f_hi - model_dco.f_lo)[:, None] * fine[None, :]).ravel()


def write_table(path, model_dco):
    f = np.rint(table(model_dco)).astype(np.int64)
    path.write_text("".join(f"{v:09x}\n" for v in f))


def drift_ppb(model_dco, temp_c):
    """Relative frequency change at temp_c, every code alike, in parts per 1e9."""
    return int(round(model_dco.tc * (temp_c - model_dco.temp_c) * 1e9))

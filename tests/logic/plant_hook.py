# ============================================================================
# plant_hook.py  model plant as tables for the logic bench
# ============================================================================
import numpy as np

from model import plant

T_NOMINAL = plant.T_NOM
TDC       = plant.Tdc()


def dco(offset_steps=None, f_target=3.2e9, k_fine=plant.TYP["k_fine"]):
    """Parametric DCO at typ; offset_steps puts f_target that many band steps above band 26 at fine 128."""
    if offset_steps is None:
        return plant.Dco.parametric(k_fine=k_fine)
    step = plant.TYP["band_step"]
    return plant.Dco.parametric(f_lock=f_target / (1 + step) ** offset_steps, fine=128, k_fine=k_fine)


def stage_delays():
    """Slow and fast ring stage delays (s)."""
    return TDC.t_s, TDC.t_f


def r_s():
    return TDC.r_s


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

"""Hand analysis of the envelope detector: square-law conversion gain, time constants, current, offset.

Structure assumed (the paper's Fig. 5 idea): a squaring pair (gates driven +v/-v, drains tied) loaded by
a PMOS current source with a parallel resistor R1, a replica branch without signal as the reference, a
differential gain stage, and an Rout/Cout low-pass. Numbers come from the gm/ID tables and the kit's
mismatch coefficients; the burst response is the two-pole step response sampled at the burst length.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .. import pdk
from ..gmid import GmIdTable


@dataclass(frozen=True)
class DetectorChoice:
    l_sq: float = 0.2e-6          # squaring devices' length
    gm_id_sq: float = 18.0        # moderate inversion: large I''/I at a usable fT
    i_sq: float = 100e-6          # per squaring device
    r1: float = 20e3              # load resistor across the PMOS current source
    c1_extra: float = 20e-15      # wiring at the detection node
    l_amp: float = 0.5e-6         # gain-stage pair length
    gm_id_amp: float = 12.0
    i_amp: float = 100e-6         # per side of each gain stage
    r2: float = 5e3               # gain-stage load
    n_amp: int = 2                # gain stages after detection
    c_amp_node: float = 30e-15    # wiring + coupling-cap bottom plate at each gain-stage output
    tau_out: float = 0.3e-9       # Rout*Cout
    i_bias: float = 100e-6        # bias branch
    amplitude: float = 2.5e-3     # per-side peak of a 10 mVpp differential input
    burst: float = 2e-9
    ac_coupled: bool = True       # stages AC-coupled (blocks the squarer's and first stages' offsets)


@dataclass(frozen=True)
class DetectorFigures:
    w_sq: float
    i2nd: float                   # d2 ID / dVGS2 of one squaring device, A/V^2
    delta_i: float                # detected current step of the signal branch, A
    delta_v1: float
    c1: float
    tau1: float
    tau_amp: float
    gain2: float
    vout_steady: float
    vout_burst: float             # at the end of the 2 ns burst
    rise_10_90: float
    ripple_2f_db: float
    current: float
    offset_sigma_dc: float        # if the gain stage were DC coupled
    offset_sigma: float           # with the chosen coupling
    w_amp: float


def _second_derivative(table: GmIdTable, L: float, vgs: float, vds: float, h: float = 5e-3) -> float:
    gm = lambda v: table.at_vgs("nmos", L, v, vds).gm_w
    return (gm(vgs + h) - gm(vgs - h)) / (2 * h)


def pulse_response(t: np.ndarray, taus: list[float], width: float) -> np.ndarray:
    """Response of a cascade of real poles (unit DC gain) to a unit pulse of the given width."""
    from scipy import signal

    den = np.poly1d([1.0])
    for tau in taus:
        den = den * np.poly1d([tau, 1.0])
    u = (t <= width).astype(float)
    _, y, _ = signal.lsim((np.array([1.0]), den.coeffs), u, t)
    return y


def _device(table: GmIdTable, L: float, gm_id: float, current: float, vds: float, width: float | None):
    """(operating point, width): sized at gm/ID when width is None, else the drawn width at this corner."""
    if width is None:
        op = table.lookup("nmos", L, gm_id, vds)
        return op, op.width_for(current)
    return table.at_density("nmos", L, current / width, vds), width

def analyse(table: GmIdTable, c: DetectorChoice = DetectorChoice(),
            widths: tuple[float, float] | None = None) -> DetectorFigures:
    """Figures of the detector sized at c's gm/ID on `table`; with `widths` (squarer, amplifier) the drawn
    devices are kept and only the corner changes (constant-current bias)."""
    vds = 0.6
    w_sq_drawn, w_amp_drawn = widths if widths is not None else (None, None)
    op, w_sq = _device(table, c.l_sq, c.gm_id_sq, c.i_sq, vds, w_sq_drawn)
    i2nd = _second_derivative(table, c.l_sq, op.vgs, vds) * w_sq
    # Each device sees v = +-a sin(wt): the mean current rises by I''/2 * <v^2> = I'' a^2 / 4, times two devices.
    delta_i = 2 * i2nd * c.amplitude ** 2 / 4
    amp, w_amp = _device(table, c.l_amp, c.gm_id_amp, c.i_amp, vds, w_amp_drawn)
    c_gate_amp = amp.gm_w * w_amp / (2 * math.pi * amp.ft)
    c1 = 2 * (op.cjd_w + op.cdd_w + op.cgdol_w) * w_sq + c_gate_amp + c.c1_extra
    tau1 = c.r1 * c1
    delta_v1 = delta_i * c.r1
    gain_stage = amp.gm_w * w_amp * c.r2
    gain2 = gain_stage ** c.n_amp
    c_amp = (amp.cjd_w + amp.cdd_w + amp.cgdol_w) * w_amp + c_gate_amp + c.c_amp_node
    tau_amp = c.r2 * c_amp
    vout_steady = delta_v1 * gain2
    t = np.linspace(0, 8 * c.burst + 10 * tau1, 8001)
    pulse = pulse_response(t, [tau1] + [tau_amp] * c.n_amp + [c.tau_out], c.burst)
    peak = pulse.max()
    t10 = t[np.argmax(pulse >= 0.1 * peak)]
    t90 = t[np.argmax(pulse >= 0.9 * peak)]
    f2 = 2 * 4e9
    ripple = -10 * sum(math.log10(1 + (2 * math.pi * f2 * tau) ** 2) for tau in [tau1] + [tau_amp] * c.n_amp
                       + [c.tau_out])
    current = 4 * c.i_sq + 2 * c.n_amp * c.i_amp + c.i_bias
    # Offset: signal branch against replica branch (4 squaring devices), then the gain-stage pair.
    mm = pdk.mos_mismatch(pdk.NMOS)
    sig_vt = mm["avt"] / math.sqrt(w_sq * c.l_sq)
    sig_b = mm["abeta"] / math.sqrt(w_sq * c.l_sq)
    sig_i_dev = c.i_sq * math.hypot(op.gm_id * sig_vt, sig_b)
    sig_v1 = math.sqrt(4) * sig_i_dev * c.r1
    sig_vos2 = math.sqrt(2) * math.hypot(mm["avt"] / math.sqrt(w_amp * c.l_amp),
                                         mm["abeta"] / math.sqrt(w_amp * c.l_amp) / amp.gm_id)
    offset_dc = gain2 * math.hypot(sig_v1, sig_vos2)
    # AC coupled: only the last stage's own offset reaches the static output.
    offset = gain_stage * sig_vos2 if c.ac_coupled else offset_dc
    return DetectorFigures(w_sq=w_sq, i2nd=i2nd, delta_i=delta_i, delta_v1=delta_v1, c1=c1, tau1=tau1, tau_amp=tau_amp,
                           gain2=gain2, vout_steady=vout_steady, vout_burst=peak * vout_steady,
                           rise_10_90=t90 - t10, ripple_2f_db=ripple, current=current,
                           offset_sigma_dc=offset_dc, offset_sigma=offset, w_amp=w_amp)

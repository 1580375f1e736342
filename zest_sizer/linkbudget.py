"""Link budget of the 3-5 GHz non-coherent IR-UWB receiver, from first principles.

Every figure is computed from physical constants and the stated inputs (FCC mask, bandwidth,
distance, carrier, temperature, the paper's required SNR). Nothing here is a retyped result:
tests compare these numbers with the figures the paper prints.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from scipy import constants


def db10(x: float) -> float:
    return 10.0 * math.log10(x)


def dbm(power_w: float) -> float:
    return db10(power_w / 1e-3)


@dataclass(frozen=True)
class LinkInputs:
    """Inputs of the budget; SI units."""

    psd_limit_dbm_per_mhz: float = field(default=-41.3, metadata={"desc": "FCC UWB EIRP spectral density limit"})
    bandwidth: float = field(default=2e9, metadata={"desc": "occupied/noise bandwidth, Hz (3-5 GHz)"})
    carrier: float = field(default=4e9, metadata={"desc": "centre frequency for path loss, Hz"})
    distance: float = field(default=10.0, metadata={"desc": "link distance, m"})
    g_tx_dbi: float = field(default=0.0, metadata={"desc": "transmit antenna gain, dBi"})
    g_rx_dbi: float = field(default=0.0, metadata={"desc": "receive antenna gain, dBi"})
    t0: float = field(default=290.0, metadata={"desc": "noise reference temperature, K"})
    snr_required_db: float = field(default=-9.0, metadata={"desc": "in-band SNR for BER 1e-3, taken from the paper"})
    bit_rate: float = field(default=5e6, metadata={"desc": "data rate, bit/s (paper's measurement)"})
    detector_sensitivity_dbm: float = field(default=-42.0,
                                            metadata={"desc": "envelope detector input sensitivity, from the paper"})
    z_diff: float = field(default=100.0, metadata={"desc": "differential port impedance, ohm"})


@dataclass(frozen=True)
class LinkBudget:
    eirp_dbm: float
    path_loss_db: float
    sensitivity_dbm: float
    ktb_dbm: float
    nf_bound_db: float
    processing_gain_db: float
    ebn0_ook_db: float
    snr_ideal_ook_db: float
    gain_to_detector_db: float
    v_sensitivity_pp: float

    def rows(self) -> list[tuple[str, float, str, str]]:
        """(quantity, value, unit, how it was obtained) for printing."""
        return [
            ("EIRP in band", self.eirp_dbm, "dBm", "PSD limit + 10log10(B / 1 MHz)"),
            ("Free-space path loss", self.path_loss_db, "dB", "20log10(4 pi d f / c)"),
            ("Sensitivity needed", self.sensitivity_dbm, "dBm", "EIRP + Gtx + Grx - path loss"),
            ("Thermal noise kTB", self.ktb_dbm, "dBm", "k T0 B"),
            ("Receiver NF bound", self.nf_bound_db, "dB", "sensitivity - kTB - SNR"),
            ("Processing gain B/Rb", self.processing_gain_db, "dB", "10log10(B / bit rate)"),
            ("Eb/N0, ideal non-coherent OOK", self.ebn0_ook_db, "dB", "Pb = exp(-Eb/2N0)/2 at 1e-3"),
            ("In-band SNR, ideal OOK", self.snr_ideal_ook_db, "dB", "Eb/N0 - processing gain"),
            ("Gain needed before detector", self.gain_to_detector_db, "dB", "detector sensitivity - sensitivity"),
            ("Differential swing at sensitivity", self.v_sensitivity_pp * 1e3, "mVpp",
             "2 sqrt(2 P Z) at the LNA input"),
        ]


def compute(inp: LinkInputs = LinkInputs()) -> LinkBudget:
    eirp = inp.psd_limit_dbm_per_mhz + db10(inp.bandwidth / 1e6)
    path_loss = 20.0 * math.log10(4.0 * math.pi * inp.distance * inp.carrier / constants.c)
    sensitivity = eirp + inp.g_tx_dbi + inp.g_rx_dbi - path_loss
    ktb = dbm(constants.k * inp.t0 * inp.bandwidth)
    nf_bound = sensitivity - ktb - inp.snr_required_db
    proc_gain = db10(inp.bandwidth / inp.bit_rate)
    # Non-coherent OOK with envelope detection, high-SNR form: Pb ~ 0.5 exp(-Eb / 2N0).
    ebn0 = db10(2.0 * math.log(0.5 / 1e-3))
    p_sens = 1e-3 * 10 ** (sensitivity / 10)
    v_pp = 2.0 * math.sqrt(2.0 * p_sens * inp.z_diff)
    return LinkBudget(
        eirp_dbm=eirp,
        path_loss_db=path_loss,
        sensitivity_dbm=sensitivity,
        ktb_dbm=ktb,
        nf_bound_db=nf_bound,
        processing_gain_db=proc_gain,
        ebn0_ook_db=ebn0,
        snr_ideal_ook_db=ebn0 - proc_gain,
        gain_to_detector_db=inp.detector_sensitivity_dbm - sensitivity,
        v_sensitivity_pp=v_pp,
    )


def format_table(budget: LinkBudget) -> str:
    lines = [f"{'quantity':36s} {'value':>9s}  {'unit':5s} how", "-" * 88]
    for name, value, unit, how in budget.rows():
        lines.append(f"{name:36s} {value:9.2f}  {unit:5s} {how}")
    return "\n".join(lines)

# Loop model from the block benches at one corner

import numpy as np

from model.analysis import three_sigma_db
from model.loop import Loop
from model.noise import a_weighted_rms, read_density, rms
from model.parameters import BenchError, edge_table

SUPPLY_SAMPLES = 30


def measure_blocks(corner):
    """Run every block bench that the model needs, and return their figures."""
    figures = {}
    figures["networks"] = corner.deck("benches/blocks/networks.sp",
                                      figures=("rin_kohm", "rfb_kohm", "c1_pf", "r2_kohm",
                                               "rz_kohm", "cf_pf", "c2_pf"))
    figures["ota1"] = corner.deck("benches/blocks/ota1_ac.sp",
                                  figures=("ota1_gain_db", "ota1_gbw_mhz"))
    figures["ota2"] = corner.deck("benches/blocks/ota2_ac.sp",
                                  figures=("ota2_gain_db", "ota2_gbw_mhz"))
    figures["core"] = corner.deck("benches/blocks/core_timing.sp",
                                  figures=("car_vpp_v", "car_centre_mv",
                                           "car_peak_after_clk_rise_ns", "cmp_delay_rise_ns",
                                           "cmp_delay_fall_ns"))
    figures["ron"] = corner.deck("benches/blocks/bridge_ron.sp",
                                 figures=("ron_p_ohm", "ron_n_ohm"))
    figures["edges"] = corner.deck("benches/blocks/bridge_edges.sp", figures=("edge_points",))
    return figures


def supply_conversion(corner, samples=SUPPLY_SAMPLES):
    """Three-sigma supply-to-differential conversion of the ota1_psrr bench over fixed seeds."""
    rejection = []
    for seed in range(1, samples + 1):
        values = corner.deck("benches/blocks/ota1_psrr.sp", name=f"ota1_psrr_{seed}",
                             header_text=corner.mismatch_header(seed),
                             figures=("psrr_pred_db",))
        rejection.append(values["psrr_pred_db"])
    return three_sigma_db(rejection), rejection


def idle_noise(corner):
    """Output noise over 20 Hz to 20 kHz, plain and A-weighted, from .noise of integrator1."""
    corner.deck("benches/blocks/int1_noise.sp", figures=("noise_points",))
    try:
        frequency, density = read_density(corner.folder / "int1_noise" / "int1_noise.dat")
        return rms(frequency, density), a_weighted_rms(frequency, density)
    except (OSError, ValueError) as problem:
        raise BenchError(f"int1_noise at {corner.name}: {problem}") from None


def loop_from(figures, vdd, rejection_db=None):
    """The loop model's parameters, each from its bench."""
    network = figures["networks"]
    core = figures["core"]
    current, rise, fall = edge_table(figures["edges"])

    # The bench's conversion is to the bridge output; the model applies it at
    # ota1's input, which the closed loop multiplies by the noise gain 1 + Rfb/Rin.
    noise_gain = 1 + network["rfb_kohm"] / network["rin_kohm"]
    conversion = 0.0 if rejection_db is None else 10 ** (-rejection_db / 20) / noise_gain

    return Loop(
        vdd=vdd,
        r_in=network["rin_kohm"] * 1e3,
        r_fb=network["rfb_kohm"] * 1e3,
        c1=network["c1_pf"] * 1e-12,
        r2=network["r2_kohm"] * 1e3,
        r_z=network["rz_kohm"] * 1e3,
        c_f=network["cf_pf"] * 1e-12,
        c2=network["c2_pf"] * 1e-12,
        ota1_gain=10 ** (figures["ota1"]["ota1_gain_db"] / 20),
        ota1_gbw_hz=figures["ota1"]["ota1_gbw_mhz"] * 1e6,
        ota2_gain=10 ** (figures["ota2"]["ota2_gain_db"] / 20),
        ota2_gbw_hz=figures["ota2"]["ota2_gbw_mhz"] * 1e6,
        carrier_vpp=core["car_vpp_v"],
        carrier_centre=core["car_centre_mv"] * 1e-3,
        carrier_peak_delay=core["car_peak_after_clk_rise_ns"] * 1e-9,
        cmp_rise=core["cmp_delay_rise_ns"] * 1e-9,
        cmp_fall=core["cmp_delay_fall_ns"] * 1e-9,
        edge_current=current,
        edge_rise=rise,
        edge_fall=fall,
        ron_p=figures["ron"]["ron_p_ohm"],
        ron_n=figures["ron"]["ron_n_ohm"],
        supply_conversion=conversion,
    )


def describe(loop):
    """One line per parameter, for the log."""
    rows = [
        ("Rin", loop.r_in / 1e3, "kOhm"), ("Rfb", loop.r_fb / 1e3, "kOhm"),
        ("C1", loop.c1 * 1e12, "pF"), ("R2", loop.r2 / 1e3, "kOhm"), ("Rz", loop.r_z / 1e3, "kOhm"),
        ("Cf", loop.c_f * 1e12, "pF"), ("C2", loop.c2 * 1e12, "pF"),
        ("ota1 gain", 20 * np.log10(loop.ota1_gain), "dB"), ("ota1 GBW", loop.ota1_gbw_hz / 1e6, "MHz"),
        ("ota2 gain", 20 * np.log10(loop.ota2_gain), "dB"), ("ota2 GBW", loop.ota2_gbw_hz / 1e6, "MHz"),
        ("carrier", loop.carrier_vpp, "Vpp"), ("carrier centre", loop.carrier_centre * 1e3, "mV"),
        ("carrier peak after clk rise", loop.carrier_peak_delay * 1e9, "ns"),
        ("comparator rise", loop.cmp_rise * 1e9, "ns"), ("comparator fall", loop.cmp_fall * 1e9, "ns"),
        ("bridge edge rise", loop.edge_rise.min() * 1e9, f"to {loop.edge_rise.max() * 1e9:.2f} ns"),
        ("bridge edge fall", loop.edge_fall.min() * 1e9, f"to {loop.edge_fall.max() * 1e9:.2f} ns"),
        ("Ron p", loop.ron_p, "ohm"), ("Ron n", loop.ron_n, "ohm"),
        ("supply conversion at ota1", loop.supply_conversion * 1e6, "uV/V"),
    ]
    return [f"  {name:28s} {value:10.4g} {unit}" for name, value, unit in rows]

"""Jitter estimate at 19 ns from the noise analyses"""

import math
import os

import tacmeas

GATE = 19e-9

# C_F filters the shift currents above about 3 MHz, and nothing filters them below
SPLIT_HZ = 1e6


def spectrum(folder, name):
    data = tacmeas.read_wrdata(os.path.join(folder, name), ["density"])
    return data["time"], data["density"] ** 2


def logged(folder, names):
    """Figures that the deck printed, from its log."""
    with open(os.path.join(folder, "run.log")) as log:
        return tacmeas.printed_figures(log.read(), names, "run.log")


def main():
    folder = tacmeas.checked_folder("noise")
    printed = logged(folder, ["transfer_v_per_a", "current_a", "rx_slope_v_per_s"])

    # held output noise over the slope at the output
    frequency, density = spectrum(folder, "noise_hold.dat")
    hold_v = math.sqrt(tacmeas.band_variance(frequency, density))
    below, above = tacmeas.split_band_variance(frequency, density, SPLIT_HZ)
    slope = printed["transfer_v_per_a"] * 2 * math.pi * 1e6 * printed["current_a"] / 2
    hold_s = hold_v / slope

    # conversion current noise through the gated integrator
    frequency, density = spectrum(folder, "noise_current.dat")
    charge = math.sqrt(tacmeas.gated_integrator_variance(frequency, density, GATE))
    current_s = charge / printed["current_a"]

    # receiver noise over the edge slope, for start and stop
    frequency, density = spectrum(folder, "noise_rx.dat")
    rx_s = math.sqrt(tacmeas.band_variance(frequency, density)) / abs(printed["rx_slope_v_per_s"])

    total = math.sqrt(hold_s ** 2 + current_s ** 2 + 2 * rx_s ** 2)
    tacmeas.print_figures({
        "jitter_ps": total * 1e12,
        "jitter_hold_ps": hold_s * 1e12,
        "jitter_current_ps": current_s * 1e12,
        "jitter_rx_ps": rx_s * 1e12,
        "hold_noise_uv": hold_v * 1e6,
        "hold_noise_below_1mhz_uv": math.sqrt(below) * 1e6,
        "hold_noise_above_1mhz_uv": math.sqrt(above) * 1e6,
        "slope_mv_ns": slope * 1e-6,
    })


if __name__ == "__main__":
    tacmeas.run(main)

"""Best-fit gain and integral nonlinearity"""

import os

import numpy as np

import tacmeas

FULL_SCALE_V = 1.2
SAMPLE_AFTER_STOP = 30e-9
NAMES = ["start_p", "start_n", "stop_p", "stop_n", "outp", "outn", "clr", "started", "stopped", "ovr_lv"]


def held_values(data):
    """Each interval in ns and its held result, sampled where the strobe would fall."""
    time = data["time"]
    start, stop = tacmeas.edges(data, 10)
    out = data["outp"] - data["outn"]
    intervals = (np.array(stop) - np.array(start)) * 1e9
    held = [tacmeas.sample(time, out, edge + SAMPLE_AFTER_STOP) for edge in stop]
    return intervals, held, start


def main():
    folder = tacmeas.checked_folder("inl")
    data = tacmeas.read_wrdata(os.path.join(folder, "inl.dat"), NAMES)
    intervals, held, start = held_values(data)
    tacmeas.check_idle(data, start[0], float(max(data["clr"])))

    gain, inl = tacmeas.inl_percent(intervals, held, FULL_SCALE_V)
    pedestal = tacmeas.pedestal_mv(intervals, held)
    tacmeas.print_figures({"gain_mv_ns": gain, "inl_pct_fs": inl, "pedestal_mv": pedestal,
                           "held_first_v": held[0], "held_last_v": held[-1]})


if __name__ == "__main__":
    tacmeas.run(main)

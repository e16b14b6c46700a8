"""Best-fit gain and integral nonlinearity"""

import os

import numpy as np

import tacmeas

FULL_SCALE_V = 1.2
SAMPLE_AFTER_STOP = 30e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = tacmeas.read_wrdata(os.path.join(folder, "inl.dat"),
                               ["start_p", "start_n", "stop_p", "stop_n", "outp", "outn"])
    time = data["time"]
    start, stop = tacmeas.edges(data, 10)

    # sample the held result where the strobe would fall
    out = data["outp"] - data["outn"]
    intervals = np.array(stop) - np.array(start)
    held = [tacmeas.sample(time, out, edge + SAMPLE_AFTER_STOP) for edge in stop]
    gain, inl = tacmeas.inl_percent(intervals * 1e9, held, FULL_SCALE_V)
    tacmeas.print_figures({"gain_mv_ns": gain, "inl_pct_fs": inl,
                           "held_first_v": held[0], "held_last_v": held[-1]})


if __name__ == "__main__":
    tacmeas.run(main)

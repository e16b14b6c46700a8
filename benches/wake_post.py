"""Gain error of the first conversion after enable"""

import os

import tacmeas

SAMPLE_AFTER_STOP = 30e-9
BASELINE_BEFORE_START = 5e-9


def main():
    folder = tacmeas.checked_folder("wake")
    data = tacmeas.read_wrdata(os.path.join(folder, "wake.dat"),
                               ["start_p", "start_n", "stop_p", "stop_n", "outp", "outn"])
    time = data["time"]
    start, stop = tacmeas.edges(data, 2)

    # compare the step of each conversion, per ns of its own interval
    out = data["outp"] - data["outn"]
    slopes = []
    for began, ended in zip(start, stop):
        step = (tacmeas.sample(time, out, ended + SAMPLE_AFTER_STOP)
                - tacmeas.sample(time, out, began - BASELINE_BEFORE_START))
        slopes.append(step / (ended - began) * 1e-6)
    error = abs(slopes[0] / slopes[1] - 1.0) * 100.0
    tacmeas.print_figures({"gain_error_pct": error, "gain_first_mv_ns": slopes[0],
                           "gain_settled_mv_ns": slopes[1]})


if __name__ == "__main__":
    tacmeas.run(main)

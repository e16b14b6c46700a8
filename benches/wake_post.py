"""Gain error of the first conversion after enable"""

import os

import tacmeas

SAMPLE_AFTER_STOP = 30e-9
BASELINE_BEFORE_START = 5e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = tacmeas.read_wrdata(os.path.join(folder, "wake.dat"),
                               ["start_p", "start_n", "stop_p", "stop_n", "outp", "outn"])
    time = data["time"]
    start = tacmeas.crossings(time, data["start_p"] - data["start_n"], 0.0)
    stop = tacmeas.crossings(time, data["stop_p"] - data["stop_n"], 0.0)
    if len(start) != 2 or len(stop) != 2:
        raise tacmeas.MeasurementError(f"{len(start)} starts and {len(stop)} stops, expected two each")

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

"""Shortest interval that converts"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import tacmeas  # noqa: E402

REFERENCES = 2
SAMPLE_AFTER_STOP = 30e-9
STEP = 120e-9
NAMES = ["start_p", "start_n", "stop_p", "stop_n", "outp", "outn", "clr", "started", "stopped", "ovr_lv"]


def main():
    folder = tacmeas.checked_folder("shortest")
    data = tacmeas.read_wrdata(os.path.join(folder, "shortest.dat"), NAMES)
    time = data["time"]
    vddd = float(max(data["clr"]))
    start, stop = tacmeas.edges(data, 13)
    tacmeas.check_idle(data, start[0], vddd)

    # fit the line through the reference conversions
    out = data["outp"] - data["outn"]
    intervals = (np.array(stop) - np.array(start)) * 1e9
    held = np.array([tacmeas.sample(time, out, edge + SAMPLE_AFTER_STOP) for edge in stop])
    gain, pedestal, _ = tacmeas.fit_line(intervals[:REFERENCES], held[:REFERENCES])
    figures = {"gain_mv_ns": gain * 1e3, "pedestal_mv": pedestal * 1e3}

    # judge each short interval: the stop edge must end it, and its error from the line is printed
    converts = []
    for step in range(REFERENCES, len(stop)):
        end = min(start[step] + STEP - 1e-9, float(time[-1]))
        captured, aborted = tacmeas.conversion_outcome(time, data["stopped"], data["ovr_lv"], stop[step], end,
                                                       0.5 * vddd)
        converts.append(captured and not aborted)
        error = (held[step] - (pedestal + gain * intervals[step])) * 1e3
        label = f"{intervals[step]:.2f}".replace(".", "p")
        figures[f"captured_{label}"] = int(captured)
        figures[f"aborted_{label}"] = int(aborted)
        figures[f"error_mv_{label}"] = error
    tacmeas.print_figures(figures)
    tacmeas.print_figures({"shortest_ns": tacmeas.shortest_converting(intervals[REFERENCES:], converts)})


if __name__ == "__main__":
    tacmeas.run(main)

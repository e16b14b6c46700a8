"""Arm-to-start setup of the start latch"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import tacmeas  # noqa: E402

CONVERSIONS = 9
REFERENCES = 2
SAMPLE_AFTER_STOP = 30e-9
WINDOW_AFTER_START = 39e-9
TOLERANCE_MV = 0.1
NAMES = ["start_p", "start_n", "stop_p", "stop_n", "outp", "outn", "arm", "clr", "started", "stopped", "ovr_lv"]


def main():
    folder = tacmeas.checked_folder("armsetup")
    data = tacmeas.read_wrdata(os.path.join(folder, "armsetup.dat"), NAMES)
    time = data["time"]
    vddd = float(max(data["clr"]))
    start, stop = tacmeas.edges(data, CONVERSIONS)
    tacmeas.check_idle(data, start[0], vddd)

    # delay of each start after arm's rise at the pin
    arm_rises = tacmeas.crossings(time, data["arm"], 0.5 * vddd)
    if len(arm_rises) != CONVERSIONS:
        raise tacmeas.MeasurementError(f"{len(arm_rises)} rises of arm, expected {CONVERSIONS}")
    delays = np.array(tacmeas.delays_after(arm_rises, start)) * 1e9

    # outcome and held result of each conversion
    out = data["outp"] - data["outn"]
    converted, held = [], []
    for step in range(CONVERSIONS):
        captured, aborted = tacmeas.conversion_outcome(time, data["stopped"], data["ovr_lv"], stop[step],
                                                       start[step] + WINDOW_AFTER_START, 0.5 * vddd)
        converted.append(captured and not aborted)
        held.append(tacmeas.sample(time, out, stop[step] + SAMPLE_AFTER_STOP) * 1e3)
    if not all(converted[:REFERENCES]):
        raise tacmeas.MeasurementError("a reference conversion long after arm did not convert")

    # compare with the reference that follows a conversion, as every delay does
    reference = held[REFERENCES - 1]
    figures = {"reference_mv": reference, "reference_spread_mv": held[0] - reference}
    errors = []
    for step in range(REFERENCES, CONVERSIONS):
        label = f"{round(delays[step], 1) + 0.0:.1f}".replace(".", "p")
        error = held[step] - reference if converted[step] else math.nan
        errors.append(error)
        figures[f"delay_ns_{label}"] = delays[step]
        figures[f"converted_{label}"] = int(converted[step])
        flags = [t for t in tacmeas.crossings(time, data["started"], 0.5 * vddd)
                 if start[step] <= t <= start[step] + WINDOW_AFTER_START]
        if flags:
            figures[f"started_ns_{label}"] = (flags[0] - start[step]) * 1e9
        if converted[step]:
            figures[f"error_mv_{label}"] = error
    tacmeas.print_figures(figures)
    setup = tacmeas.arm_setup(delays[REFERENCES:], converted[REFERENCES:], errors, TOLERANCE_MV)
    tacmeas.print_figures({"setup_ns": setup})


if __name__ == "__main__":
    tacmeas.run(main)

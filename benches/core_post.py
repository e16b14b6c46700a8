"""Integrator reset from full scale, read at the integrator's outputs"""

import os

import tacmeas

TOLERANCE_V = 1e-3
BEFORE_START_S = 2e-9


def main():
    folder = tacmeas.checked_folder("core")
    names = ["intp", "intn", "clr", "start_p", "start_n", "started", "stopped", "ovr_lv"]
    data = tacmeas.read_wrdata(os.path.join(folder, "core.dat"), names)
    time = data["time"]
    out = data["intp"] - data["intn"]
    vddd = float(max(data["clr"]))

    # the capture latches and the over-range flag must be clear when the start edge comes
    starts = tacmeas.crossings(time, data["start_p"] - data["start_n"], 0.0)
    if len(starts) != 1:
        raise tacmeas.MeasurementError(f"{len(starts)} start edges, expected one")
    before = starts[0] - BEFORE_START_S
    tacmeas.check_idle(data, before, vddd)

    # settle from the clr edge back to the baseline held before the start
    tacmeas.print_figures(tacmeas.reset_figures(time, out, data["clr"], before, vddd, TOLERANCE_V))


if __name__ == "__main__":
    tacmeas.run(main)

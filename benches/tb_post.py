"""Figures of the whole-circuit transient"""

import os

import tacmeas

NAMES = ["start_p", "start_n", "stop_p", "stop_n", "outp", "outn", "strobe", "overrange",
         "ovr_lv", "ovr", "intp", "vref", "vdda", "vddd", "i_vdda", "i_vddd"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = tacmeas.read_wrdata(os.path.join(folder, "tb.dat"), NAMES)
    vdd = float(data["vdda"][-1])
    vddd = float(data["vddd"][-1])
    figures = tacmeas.tb_figures(data, vdd, vddd)

    # take active power over the three conversions and the abort
    figures["active_mw"] = tacmeas.average_power_mw(data, 990e-9, 1565e-9)
    tacmeas.print_figures(figures)


if __name__ == "__main__":
    tacmeas.run(main)

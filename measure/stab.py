import os

from correlation import cpu_seconds, run_post
import numpy as np

from stability import phase_margin_deg, read_tian

OTHER_LOOPS = ("cmi", "conv", "bias")


def main(folder):
    margins = {}
    for loop in ("amp", "cm") + OTHER_LOOPS:
        frequency, loop_gain = read_tian(folder, loop)
        margins[loop] = phase_margin_deg(frequency, loop_gain)
        print(f"pm_{loop}_deg = {margins[loop]:.2f}")
        print(f"{loop}_peak_gain = {np.max(np.abs(loop_gain)):.4g}")
        print(f"{loop}_phase_start_deg = {np.degrees(np.angle(loop_gain[0])):.1f}")
    print(f"pm_amp_cm_deg = {margins['cm']:.2f}")
    print(f"pm_loops_deg = {min(margins[loop] for loop in OTHER_LOOPS):.2f}")
    print(f"cpu_s = {cpu_seconds(folder):.1f}")


if __name__ == "__main__":
    run_post("stab", main)

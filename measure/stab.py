import os

from correlation import run_post
from stability import phase_margin_deg, read_loop


def main(folder):
    margins = {}
    for loop in ("amp", "amp_cm", "cmi", "conv"):
        margins[loop] = phase_margin_deg(*read_loop(os.path.join(folder, f"loop_{loop}.txt")))
        print(f"pm_{loop}_deg = {margins[loop]:.2f}")
    print(f"pm_loops_deg = {min(margins['cmi'], margins['conv']):.2f}")


if __name__ == "__main__":
    run_post("stab", main)

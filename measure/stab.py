import os
import sys

from correlation import MeasureError
from stability import phase_margin_deg, read_loop


def main(folder):
    margins = {}
    for loop in ("amp", "amp_cm", "cmi", "conv"):
        margins[loop] = phase_margin_deg(*read_loop(os.path.join(folder, f"loop_{loop}.txt")))
        print(f"pm_{loop}_deg = {margins[loop]:.2f}")
    print(f"pm_loops_deg = {min(margins['cmi'], margins['conv']):.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        print(f"stab: {error}", file=sys.stderr)
        sys.exit(1)

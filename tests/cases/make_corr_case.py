import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "measure"))

from correlation import ideal  # noqa: E402

FS = 10e-6
A = 0.7 * FS
TC = 25e-9
T0 = 87.5e-9
RT = 3000.0
CHIPS = 48


def pwl(values, scale):
    points = ["0 0"]
    for n, value in enumerate(values):
        start = T0 + n * TC
        points.append(f"{start + 1e-9:.4e} {value * scale:.6e}")
        points.append(f"{start + TC:.4e} {value * scale:.6e}")
    return " ".join(points)


def main(folder):
    # the ideal correlation of the standard input as an ngspice run would leave it, with 0.2 V of
    # output common mode and 20 uA of summing-node common mode
    y = ideal(A, CHIPS)
    deck = [
        "ideal correlation written by ngspice's wrdata, for the correlation post's tests",
        f"voutp outp 0 pwl({pwl(y, RT / 2)})",
        f"voutn outn 0 pwl({pwl(y, -RT / 2)})",
        f"isump 0 sump pwl({pwl(y, 0.5)})",
        f"isumn 0 sumn pwl({pwl(y, -0.5)})",
        "rsump sump 0 1",
        "rsumn sumn 0 1",
        ".control",
        f"tran 2.5n {T0 + CHIPS * TC:.4e}",
        f"echo \"t0 = {T0}\" > timing.txt",
        f"echo \"tc = {TC}\" >> timing.txt",
        f"echo \"fs = {FS}\" >> timing.txt",
        f"echo \"first_write = {T0}\" >> timing.txt",
        "echo \"write_delay = 0\" >> timing.txt",
        f"echo \"rt = {RT}\" >> timing.txt",
        "rusage",
        "let vp = v(outp) + 0.2",
        "let vn = v(outn) + 0.2",
        "let ip = v(sump) + 10u",
        "let in = v(sumn) + 10u",
        "wrdata samples.txt vp vn ip in",
        ".endc",
        ".end",
    ]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "corr_ideal.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    # kept as ngspice_output.txt, which a test copies to the run.log that a post reads
    with open(os.path.join(folder, "ngspice_output.txt"), "w") as log:
        subprocess.run(["ngspice", "-b", "corr_ideal.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "corr_ideal"))

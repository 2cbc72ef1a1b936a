import os
import re

from correlation import MeasureError, cpu_seconds, read_values, read_wrdata, run_post
from settling import settle_time

PORTS = ("ibconv", "ibmid", "ibamp", "ibcmi", "ibcas")
TYPICAL = 10e-6
FASTEST_CLOCK = 160e6
VSUM_BAND = 2e-3


def clear_ticks(path):
    with open(path) as handle:
        found = re.search(r"CLEAR_TICKS\s*=\s*(\d+)", handle.read())
    if not found:
        raise MeasureError(f"{path}: no CLEAR_TICKS")
    return int(found.group(1))


def main(folder, rtl):
    values = read_values(os.path.join(folder, "timing.txt"), ["tramp", "t_slow", "t_fast"])
    tramp, t_slow, t_fast = values["tramp"], values["t_slow"], values["t_fast"]
    time, columns = read_wrdata(os.path.join(folder, "samples.txt"), len(PORTS) + 2)
    *ports, j_total, vsum = columns

    ready = 0.0
    for name, current in zip(PORTS, ports):
        settled, final = settle_time(time, current, tramp, t_slow, relative=0.05)
        if final < TYPICAL / 2:
            settled = 1000e-6
        print(f"{name}_us = {settled * 1e6:.3f}")
        ready = max(ready, settled)
    print(f"ready_us = {ready * 1e6:.3f}")

    j_ready, _ = settle_time(time, j_total, tramp, t_slow, relative=0.05)
    vsum_ready, _ = settle_time(time, vsum, tramp, t_slow, absolute=VSUM_BAND)
    to_slow = max(settle_time(time, j_total, t_slow, t_fast, relative=0.05)[0],
                  settle_time(time, vsum, t_slow, t_fast, absolute=VSUM_BAND)[0])
    to_fast = max(settle_time(time, j_total, t_fast, time[-1], relative=0.05)[0],
                  settle_time(time, vsum, t_fast, time[-1], absolute=VSUM_BAND)[0])
    clear = clear_ticks(rtl) / FASTEST_CLOCK
    print(f"j_ready_us = {j_ready * 1e6:.3f}")
    print(f"vsum_ready_us = {vsum_ready * 1e6:.3f}")
    print(f"range_slow_us = {to_slow * 1e6:.3f}")
    print(f"range_fast_us = {to_fast * 1e6:.3f}")
    print(f"cpu_s = {cpu_seconds(folder):.1f}")
    print(f"clear_margin_us = {(clear - max(ready, j_ready, vsum_ready, to_slow, to_fast)) * 1e6:.3f}")


if __name__ == "__main__":
    run_post("start", lambda folder: main(folder, "rtl/dowtap_seq.sv"))

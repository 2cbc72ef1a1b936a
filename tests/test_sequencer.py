import os
import re
import subprocess

import pytest

TOP = os.path.join(os.path.dirname(__file__), "..")
SOURCES = ["rtl/dowtap_clock_gate.sv", "rtl/dowtap_latch.sv", "rtl/dowtap_seq.sv", "tests/logic/dowtap_seq_model.sv",
           "tests/logic/seq_compare_tb.sv"]


def compare(tmp_path, **parameters):
    # the clock-gated sequencer against the plain registered one, output for output, every half clock
    image = str(tmp_path / "compare.vvp")
    options = [f"-Pseq_compare_tb.{name}={value}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", *options, "-o", image, *[os.path.join(TOP, s) for s in SOURCES]],
                   check=True)
    run = subprocess.run(["vvp", "-n", image], check=True, capture_output=True, text=True)
    counts = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.M))
    for name in ("samples", "writes", "valid_clocks", "mismatches"):
        assert name in counts, f"no {name} in the testbench's output"
    return {name: int(value) for name, value in counts.items()}


@pytest.mark.parametrize("parameters", [
    {"CLEAR_TICKS": 8, "SEED": 1},
    {"CLEAR_TICKS": 2, "SEED": 7},
    {"CLEAR_TICKS": 64, "RESET_RANGE": 1, "SEED": 5},
    {"CLEAR_TICKS": 1024, "CLOCKS": 200000, "SEED": 3},
])
def test_same_outputs_as_the_registered_sequencer(tmp_path, parameters):
    counts = compare(tmp_path, **parameters)
    assert counts["writes"] > 100
    assert counts["valid_clocks"] > 1000
    assert counts["mismatches"] == 0


def test_a_longer_clear_is_seen(tmp_path):
    counts = compare(tmp_path, CLEAR_TICKS=8, MODEL_CLEAR_TICKS=9)
    assert counts["mismatches"] > 0

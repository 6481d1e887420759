"""The real-number model in Icarus: compiled with a testbench and its parameters, run, and its bitstream read."""

import subprocess
from pathlib import Path

from cahlux import screen, spectrum
from cahlux.records import RecordError

MODEL = Path(__file__).resolve().parent.parent / "model"


def run(folder, name, testbench, modules, parameters, count):
    """The count decisions that testbench records, with every parameter passed as the screen reads it."""
    overrides = []
    for key, value in parameters.items():
        overrides += ["-P", f"{testbench}.{key}={screen.DIGITS.format(value)}"]
    binary = Path(folder) / f"{name}.vvp"
    sources = [str(MODEL / f"{module}.sv") for module in modules]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + overrides + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RecordError(f"iverilog failed on {name}: {compiled.stderr.strip()}")
    record = Path(folder) / f"{name}.bits"
    result = subprocess.run(["vvp", "-n", str(binary), f"+record={record}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"vvp failed on {name}: {result.stdout.strip()} {result.stderr.strip()}")
    return spectrum.read_bitstream(record, count)

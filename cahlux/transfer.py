"""DC transfer of the whole circuit at code 0000: five levels in three runs side by side, ones-density by residual charge,
and the idle channels' crosstalk at mid scale in a fourth run."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cahlux import trim
from cahlux.records import RecordError, counted_cycles, read_waveforms, sample
from cahlux.residual import fit_transfer, fitted_density, report

LEVELS = (0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6, 4.5e-6)
CODE = 0  # untrimmed packet
SETTLE_CYCLES = 2
COUNT_CYCLES = 120

# CROSSTALK
# Channel 0 at mid scale, dark, with the three idle photodiodes at full current, and dark
# again, in a run of its own beside the transfer's. The lit level is read against the mean
# of the two dark ones, each with the fitted packet step. At the default tolerance two dark
# levels of one run differ by up to 0.014% FS, so this run takes reltol 1e-4, where they
# agree within 0.0015% FS in 20 counted cycles.
MID = LEVELS[2]
IDLE_CURRENT = 5e-6
CROSSTALK_LEVELS = (MID, MID, MID)
CROSSTALK_IDLE = (0.0, IDLE_CURRENT, 0.0)
CROSSTALK_CYCLES = 20
CROSSTALK_SETTLE = 4
CROSSTALK_RELTOL = 1e-4

# RUNS
# Two, two and one level side by side, so that one corner's longest run is 244 cycles in
# place of 610.
PARTS = (LEVELS[:2], LEVELS[2:4], LEVELS[4:])


def measure(folder, run_levels=None):
    """Densities of every level and the best-fit transfer, each part of the levels in its own
    run, and the crosstalk run beside them."""
    run_levels = run_levels or trim.run_levels

    def run(part):
        name = f"levels{LEVELS.index(part[0]) + 1}"
        record = run_levels(folder, CODE, COUNT_CYCLES, part, name, SETTLE_CYCLES)
        return trim.densities(record, CODE, COUNT_CYCLES, part, settle=SETTLE_CYCLES)

    def cross():
        record = run_levels(folder, CODE, CROSSTALK_CYCLES, CROSSTALK_LEVELS, "crosstalk", CROSSTALK_SETTLE,
                            CROSSTALK_IDLE, CROSSTALK_RELTOL)
        return crosstalk(record, folder / "crosstalk_idle.dat")

    with ThreadPoolExecutor(len(PARTS) + 1) as pool:
        coupled = pool.submit(cross)
        levels = [level for part in pool.map(run, PARTS) for level in part]
        result = coupled.result()
    return (levels, fit_transfer([level["current"] for level in levels], [level["density"] for level in levels])), result


def crosstalk(record, idle_record):
    """Densities of the crosstalk run's three levels, the lit one less the mean of the dark
    ones in % of full scale, and the largest idle photodiode voltage of the lit level."""
    time, waves = trim.read_run(record, CODE)
    plan = trim.schedule(CROSSTALK_CYCLES, CROSSTALK_LEVELS, CROSSTALK_SETTLE)
    densities = [fitted_density(time, waves["out"], waves["bs"], plan, level) for level in range(3)]
    lit = CROSSTALK_IDLE.index(IDLE_CURRENT)
    dark = [density for level, density in enumerate(densities) if level != lit]
    return {"densities": densities,
            "crosstalk_pct": 100 * abs(densities[lit] - sum(dark) / len(dark)),
            "idle_mv": idle_voltages(idle_record, plan, lit)}


def idle_voltages(record, plan, level):
    """Largest idle photodiode voltage of one level's counted cycles, in mV."""
    names = [f"idle{n}" for n in trim.IDLE_CHANNELS]
    time, waves = read_waveforms(record, names)
    instants = counted_cycles(plan, level) - plan["sample_lead"][0]
    return max(abs(sample(time, waves[name], instants)).max() for name in names) * 1e3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result, coupling = measure(folder)
    except (RecordError, ValueError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    report(result)
    for current, density in zip(CROSSTALK_IDLE, coupling["densities"]):
        print(f"crosstalk level {MID * 1e6:.2f} uA, idle channels at {current * 1e6:.1f} uA: "
              f"fitted density {density:.6f}")
    print(f"crosstalk_pct = {coupling['crosstalk_pct']:.5f}")
    print(f"idle_clamp_mv = {coupling['idle_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

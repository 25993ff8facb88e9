"""Long records of ENSIGN-DRIVE made by the model: output error across the input range, noise spectrum.

Records too long for CI, for the datasheet. Run by the sign-off tool as a command bench of the
datasheet's configuration (doc/datasheet.toml), from the project's root, at one corner:

    build/venv/bin/python -m model.records

with the same environment as the model bench (model/bench.py). Steps:
1. block runs: the input stage on its schematic parts at RECORD_LEVELS (21 input levels, each
   operating point against a power-up walk through the same levels); the open loop at the model
   bench's five levels (the loop's DC gain); the follower's .noise at 1.5 V.
2. records, written to SIGNOFF_DIR:
   model_error.csv  level_v, trimmed_sigma_mv, untrimmed_sigma_mv, gain_error_mv: the offset
                    left after the trim at 1.5 V (Pelgrom from the drawn core's areas, with each
                    term's weight at that level), before the trim, and the systematic error of
                    the loop's finite gain, V_in / (1 + A_0), A_0 interpolated between levels
   noise.csv        f_hz, density_nv: the noise density at OUT from .noise, the input source's
                    own resistor taken out (an estimate from a small-signal analysis)
3. prints the records' summary figures as 'name = value'; exits non-zero on any failure.
"""

import sys

import numpy as np

from model import bench
from model import decks
from model import equations as eq

RECORD_LEVELS = tuple(0.25 + 0.125 * k for k in range(21))   # 0.25 to 2.75 V, 1.5 V among them


def records(header, netlist, folder, vdd, temp_c):
    text, upper, core = bench.prepare(netlist, folder)
    found = bench.devices(core)
    coefficients = bench.kit_coefficients()

    pairs_text = bench.run(folder, "pairs", decks.pairs(header, netlist, upper, vdd, bench.ROOT / bench.INPUT_STAGE,
                                                       bench.ROOT / bench.OUTPUT_STAGE, RECORD_LEVELS))
    levels, dac, walk = bench.read_pairs(pairs_text, RECORD_LEVELS)
    worst_bias, worst_out = bench.check_walk([{"out": one["out"], "rbs": one["rbs"]} for one in levels], walk,
                                             "pairs (schematic input stage)", RECORD_LEVELS)
    loop_text = bench.run(folder, "open_loop", decks.open_loop(header, netlist, upper, vdd))
    _, loops = bench.read_loop(loop_text, folder)
    a0 = np.array([abs(loop["a"][0]) for loop in loops])
    follower_text = bench.run(folder, "follower", decks.follower(header, netlist, upper, vdd, bench.SWEEP_BAND))

    units = bench.dac_unit_size(text)
    trim_k = RECORD_LEVELS.index(decks.TRIM_LEVEL)
    at_trim, _, _ = bench.offset_terms(levels[trim_k], found, coefficients, dac, units, temp_c)
    rows = []
    for one in levels:
        here, g_here, _ = bench.offset_terms(one, found, coefficients, dac, units, temp_c)
        gain = float(np.interp(one["level"], decks.LEVELS, a0))
        rows.append((one["level"], eq.trimmed_offset_sigma_at(here, at_trim, g_here) * 1e3,
                     eq.offset_sigma(here, g_here) * 1e3, one["level"] / (1 + gain) * 1e3))
    with open(folder / "model_error.csv", "w") as out:
        out.write("level_v,trimmed_sigma_mv,untrimmed_sigma_mv,gain_error_mv\n")
        out.writelines(f"{level:.3f},{trimmed:.6g},{untrimmed:.6g},{gain:.6g}\n" for level, trimmed, untrimmed, gain in rows)

    f, own = bench.own_noise(folder, temp_c)
    with open(folder / "noise.csv", "w") as out:
        out.write("f_hz,density_nv\n")
        out.writelines(f"{one:.6g},{np.sqrt(p) * 1e9:.6g}\n" for one, p in zip(f, own))
    figures = bench.noise_figures(folder, follower_text, temp_c)
    return {
        "levels": len(rows),
        "trimmed_3sigma_worst_mv": 3 * max(row[1] for row in rows),
        "trimmed_3sigma_worst_at_v": max(rows, key=lambda row: row[1])[0],
        "untrimmed_sigma_at_trim_mv": rows[trim_k][2],
        "gain_error_worst_mv": max(abs(row[3]) for row in rows),
        **figures,
        "agree_bias_pct": 100 * worst_bias,
        "agree_out_mv": 1e3 * worst_out,
    }


def main():
    return bench.main(records, "model records")


if __name__ == "__main__":
    sys.exit(main())

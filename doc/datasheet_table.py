"""The datasheet's electrical characteristics, from one whole sign-off run.

    python3 doc/datasheet_table.py RUN_FOLDER COMMIT DATE > characteristics.md

RUN_FOLDER is build/signoff/ensign_drive/spec of `signoff run signoff/ensign_drive.toml`:
values.csv (one figure per row and corner or sample) and, for the model's own figures, the
model bench's printout at each corner (model/CORNER/command.log), and the tool's table.md for
each row's limit. Two tables:
1. every [[spec]] row but the stretch rows that repeat another row's figure, named as a user
   reads it (PARAMETERS) beside the row's own name: min and max over the five corners (or over
   the samples), typ at tt, the unit, where the figure comes from (extracted core,
   schematic parts, or the model against the extracted core), and a note of the samples and
   of any condition narrower than the operating conditions (CONDITIONS);
2. the model's figures beside the transistors' own, from the model bench at each corner.
It judges nothing. A missing file, row or figure, or a garbled number, is an error.
"""

import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import results_table as rt  # noqa: E402  (the README table's readers)

# the model bench's figures the datasheet shows, as (label, model figure, transistors' figure, unit)
MODEL_FIGURES = (
    ("settling, worse edge", "model_t_settle_us", "tr_t_settle_us", "us"),
    ("settling, rising edge", "model_t_rise_us", "tr_t_rise_us", "us"),
    ("settling, falling edge", "model_t_fall_us", "tr_t_fall_us", "us"),
    ("slew, rising, both pairs", "model_slew_rise_both_vus", "tr_slew_rise_both_vus", "V/us"),
    ("slew, rising, one pair", "model_slew_rise_one_vus", "tr_slew_rise_one_vus", "V/us"),
    ("slew, falling, both pairs", "model_slew_fall_both_vus", "tr_slew_fall_both_vus", "V/us"),
    ("slew, falling, one pair", "model_slew_fall_one_vus", "tr_slew_fall_one_vus", "V/us"),
    ("VDD rejection at 1 Hz", "model_psrr_vdd_dc_db", "tr_psrr_vdd_dc_db", "dB"),
    ("VDD rejection at 100 kHz", "model_psrr_vdd_100k_db", "tr_psrr_vdd_100k_db", "dB"),
    ("VSS rejection at 1 Hz", "model_psrr_vss_dc_db", "tr_psrr_vss_dc_db", "dB"),
    ("VSS rejection at 100 kHz", "model_psrr_vss_100k_db", "tr_psrr_vss_100k_db", "dB"),
    ("trim step", "model_trim_step_mv", "tr_trim_step_mv", "mV"),
    ("untrimmed offset sigma", "model_vos_sigma_mv", None, "mV"),
    ("noise at OUT, 1 Hz to 100 MHz", "model_noise_out_uvrms", None, "uV rms"),
    ("noise density at OUT, 1 kHz", "model_noise_out_1khz_nv", None, "nV/rtHz"),
    ("noise density at OUT, 100 kHz", "model_noise_out_100khz_nv", None, "nV/rtHz"),
    ("noise density at OUT, 1 MHz", "model_noise_out_1mhz_nv", None, "nV/rtHz"),
    ("noise density at OUT, 5 MHz", "model_noise_out_5mhz_nv", None, "nV/rtHz"),
)


# each row as a user reads it; every row of the configuration needs one (a new row without it fails)
PARAMETERS = {
    "function_tt": "Tracking error of the staircase from power-up, typical",
    "function_corners": "Settling of each staircase level to 1 mV, from power-up",
    "settling": "Settling time, 2.5 V step to 1 mV",
    "offset_trimmed": "Input offset after trim, 1.5 V, 27 C",
    "offset_untrimmed_sigma": "Input offset before trim, sigma",
    "offset_trimmed_cm": "Input offset after trim, INP 0.25 to 2.75 V",
    "offset_trimmed_temp": "Input offset after trim, -40 C and 85 C",
    "trim_range": "Trim range, each way",
    "trim_step": "Trim step, one code",
    "phase_margin": "Phase margin, specification's load",
    "psrr_vdd_dc": "VDD rejection at DC",
    "psrr_vss_dc": "VSS rejection at DC",
    "psrr_vdd_100k": "VDD rejection at 100 kHz",
    "psrr_vss_100k": "VSS rejection at 100 kHz",
    "swing_high": "Output swing, drop from VDD, 10 kohm to VSS",
    "swing_low": "Output swing, rise from VSS, 10 kohm to VDD",
    "quiescent": "Supply current, enabled, no load current",
    "startup": "Start-up time, power-up or enable",
    "model_settling": "Model against transistors, settling time",
    "output_idle": "Output stage idle current, INP 1.5 V",
    "tracking_corners": "Tracking error of the staircase from power-up",
    "disabled_current": "Supply current, EN low",
    "input_p_pair_top": "Top of the P pair's input range",
    "input_n_pair_bottom": "Bottom of the N pair's input range",
    "input_n_itail_gm": "N pair's tail current over its Gm",
    "input_p_itail_gm": "P pair's tail current over its Gm",
    "output_source_drive": "Output source current, 150 mV from VDD",
    "output_sink_drive": "Output sink current, 150 mV from VSS",
    "dac_supply": "Trim DAC supply current",
    "bias_zero_state": "Bias operating point against power-up",
    "bias_parks_vfp": "Floating PMOS line parked, distance from VDD",
    "bias_parks_vfn": "Floating NMOS line parked, distance from VSS",
    "floating_share": "Least share of each floating-source half",
    "replica_headroom": "Least saturation margin of the replica lines",
    "psrr_vdd_dc_mismatch": "VDD rejection at DC over mismatch",
    "psrr_vss_dc_mismatch": "VSS rejection at DC over mismatch",
    "output_idle_in025": "Output stage idle current, INP 0.25 V",
    "output_idle_in275": "Output stage idle current, INP 2.75 V",
    "supply_edge": "Output kick from a 100 mV, 20 ns supply edge",
    "supply_edge_recovery": "Recovery from a supply edge to 1 mV",
    "enable_overshoot": "Output overshoot at enable",
    "enable_rail_excursion": "Bias lines past a rail at EN edges",
    "load_gain_margin": "Gain margin, every passive load of the set",
    "load_phase_margin": "Phase margin, every passive load of the set",
    "light_settling": "Settling time, 2.5 V step, 5 pF and 100 kohm on OUT",
    "short_source": "Short-circuit current, OUT to VSS",
    "short_sink": "Short-circuit current, OUT to VDD",
    "short_recovery": "Recovery from a short to 1 mV",
    "output_noise": "Output noise, 1 Hz to 100 MHz, INP 1.5 V",
    "output_idle_mismatch": "Output stage idle current over mismatch",
}


# the conditions of rows taken under less than the operating conditions' whole range, in the note
CONDITIONS = {
    "offset_trimmed_cm": "each sample's worst by magnitude",
    "offset_trimmed_temp": "each sample's worst by magnitude",
    "psrr_vdd_dc": "INP 1.5 V",
    "psrr_vss_dc": "INP 1.5 V",
    "psrr_vdd_100k": "INP 1.5 V",
    "psrr_vss_100k": "INP 1.5 V",
    "psrr_vdd_dc_mismatch": "INP 1.5 V",
    "psrr_vss_dc_mismatch": "INP 1.5 V",
    "enable_overshoot": "INP 1.5 V from power-up (VDD ramps of 10 us and 1 ms) and a first enable, re-enable at INP 2.75 V",
}


class SheetError(Exception):
    """An input that can't be read as the datasheet's tables need."""


def span(figures_at):
    """(min, typ, max, note) of one row: over the corners, or over the samples where there are several."""
    at_tt = [(where, value) for where, (value, _) in figures_at.items() if rt.at_corner(where, "tt")]
    corners = {corner: [value for where, (value, _) in figures_at.items() if rt.at_corner(where, corner)]
               for corner in rt.CORNERS}
    present = {corner: found for corner, found in corners.items() if found}
    if not present:
        raise SheetError("no figure at any corner")
    if len(present) == 1:
        (corner, found), = present.items()
        if len(found) == 1:
            where = next(where for where in figures_at if rt.at_corner(where, corner))
            return None, found[0], None, where.replace(",", "") if where != corner else f"{corner} only"
        return min(found), sorted(found)[len(found) // 2], max(found), f"{len(found)} samples at {corner}, typ the median"
    if all(len(found) > 1 for found in present.values()):
        # samples at several corners: min and max over them all, typ the median at tt
        every = [value for found in present.values() for value in found]
        typ = sorted(present["tt"])[len(present["tt"]) // 2] if "tt" in present else None
        note = " and ".join(f"{len(found)} samples at {corner}" for corner, found in present.items())
        return min(every), typ, max(every), note + (", typ the median at tt" if typ is not None else "")
    if any(len(found) > 1 for found in present.values()):
        raise SheetError("samples at one corner beside single figures at another")
    numbers = [found[0] for found in present.values()]
    typ = at_tt[0][1] if at_tt else None
    note = "" if len(present) == len(rt.CORNERS) else f"{len(present)} corners"
    return min(numbers), typ, max(numbers), note


def number(value):
    return "-" if value is None else f"{value:.4g}"


def characteristics(rows, figures, netlists, repeated, judged):
    """The first table's Markdown lines; rows in repeated (a stretch row on another row's figure) left
    out. judged: the tool's {row or its words: (limit, status)} from table.md, for each row's limit."""
    lines = ["| parameter | row | limit | min | typ | max | unit | from | note |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, about in rows:
        if name in repeated:
            continue
        if name not in PARAMETERS:
            raise SheetError(f"row {name} has no parameter name in PARAMETERS")
        key = about if about in judged else name
        if key not in judged:
            raise SheetError(f"row {name} is not in the tool's table.md")
        at = figures.get(name)
        if not at:
            raise SheetError(f"row {name} has no figure in values.csv")
        try:
            low, typ, high, note = span(at)
        except SheetError as error:
            raise SheetError(f"row {name}: {error}") from None
        note = ", ".join(words for words in (note, CONDITIONS.get(name)) if words)
        unit = next(iter(at.values()))[1]
        source = "model against the extracted core" if name == "model_settling" else \
            {"extracted core": "extracted core", "schematic parts": "schematic parts", "no core": "schematic",
             "schematic": "schematic"}[netlists[name]]
        lines.append(f"| {PARAMETERS[name]} | {name} | {judged[key][0]} | {number(low)} | {number(typ)} | {number(high)} | {unit} | {source} | {note} |")
    return lines


def printout(text, path):
    """{name: value} of a bench printout's 'name = number' lines; a garbled one is an error."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SheetError(f"{path}: garbled line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SheetError(f"{path}: {match[1]} is not finite")
        found[match[1]] = value
    return found


def model_table(folder):
    """The second table's Markdown lines: each model figure and the transistors' own at each corner."""
    printed = {}
    for corner in rt.CORNERS:
        path = pathlib.Path(folder) / "model" / corner / "command.log"
        if not path.is_file():
            raise SheetError(f"{path} does not exist")
        printed[corner] = printout(path.read_text(), path)
    lines = ["| figure | unit | " + " | ".join(rt.CORNERS) + " |", "|---|---|" + "---|" * len(rt.CORNERS)]
    for label, model, transistors, unit in MODEL_FIGURES:
        cells = []
        for corner in rt.CORNERS:
            got = printed[corner]
            for name in (model, transistors):
                if name and name not in got:
                    raise SheetError(f"the model bench printed no {name} at {corner}")
            cells.append(f"{got[model]:.4g}" + (f" / {got[transistors]:.4g}" if transistors else ""))
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    return lines


def main(folder, commit, date):
    folder = pathlib.Path(folder)
    try:
        specs = [spec for data in rt.configs(".") for spec in data.get("spec", [])]
        plain = {spec["figure"] for spec in specs if not spec.get("stretch")}
        repeated = {spec["name"] for spec in specs if spec.get("stretch") and spec["figure"] in plain}
        rows = rt.rows_of_config(".")
        rt.check_rows_named("CONDITIONS", CONDITIONS, rows)
        figures = rt.values((folder / "values.csv").read_text())
        judged = rt.verdicts((folder / "table.md").read_text())
        first = characteristics(rows, figures, rt.netlists_of_rows("."), repeated, judged)
        second = model_table(folder)
    except (SheetError, rt.TableError, OSError, KeyError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print(f"<!-- generated by doc/datasheet_table.py from the sign-off run of commit {commit}, {date} -->")
    print("\n".join(first))
    print()
    print(f"<!-- generated by doc/datasheet_table.py from the model bench of the same run: model / transistors -->")
    print("\n".join(second))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))

"""Design review R12: the settle bench at tt again with reltol and the time step halved.

    python3 benches/accuracy.py RUN_FOLDER

RUN_FOLDER is the folder that `signoff sim signoff/ensign_drive.toml settle --corner tt`
leaves (run.sp, cells.spice, run.log). The deck is copied with reltol and every time step
of its tran line halved, run in ngspice, and both settling times are printed with their
difference; it exits non-zero when either figure is missing or they differ by more than
2% (the architecture's accuracy budget).
"""

import pathlib
import re
import subprocess
import sys

LIMIT_PCT = 2.0


class AccuracyError(Exception):
    """A deck or a log that can't be read as this check needs."""


def figure(text, name="t_settle_us"):
    """The number of the one line 'name = number' in a log."""
    found = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", text)
    if len(found) != 1:
        raise AccuracyError(f"expected one line '{name} = number', found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise AccuracyError(f"garbled {name}: {found[0]!r}") from None


def halved(deck):
    """The deck with reltol and the tran line's step and maximum step halved."""
    options = re.findall(r"(?m)^\.option.*\breltol=([0-9.eE+-]+)", deck)
    trans = re.findall(r"(?m)^tran (\S+) (\S+) (\S+) (\S+)(.*)$", deck)
    if len(options) != 1 or len(trans) != 1:
        raise AccuracyError(f"expected one reltol option and one tran line with a maximum step, "
                            f"found {len(options)} and {len(trans)}")
    reltol = float(options[0])
    deck = re.sub(r"(?m)^(\.option.*\breltol=)[0-9.eE+-]+", lambda m: f"{m[1]}{reltol / 2:g}", deck)
    step, stop, start, maxstep, rest = trans[0]
    half = lambda value: f"{spice_number(value) / 2:g}"
    return re.sub(r"(?m)^tran .*$", f"tran {half(step)} {stop} {start} {half(maxstep)}{rest}", deck)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix (10n, 75.2u, 1meg) as a float."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise AccuracyError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def difference_pct(base, fine):
    """100 |fine - base| / base."""
    if base <= 0:
        raise AccuracyError(f"the settling time {base} is not positive")
    return 100 * abs(fine - base) / base


def main(folder):
    folder = pathlib.Path(folder)
    try:
        base = figure((folder / "run.log").read_text())
        fine_deck = folder / "run_fine.sp"
        fine_deck.write_text(halved((folder / "run.sp").read_text()))
        done = subprocess.run(["ngspice", "-b", fine_deck.name], cwd=folder, capture_output=True, text=True)
        (folder / "run_fine.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise AccuracyError(f"ngspice exited with {done.returncode}; see {folder / 'run_fine.log'}")
        fine = figure(done.stdout)
        diff = difference_pct(base, fine)
    except (AccuracyError, OSError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1
    print(f"t_settle_us = {base:.5g}\nt_settle_fine_us = {fine:.5g}\ndifference_pct = {diff:.3g}")
    return 0 if diff <= LIMIT_PCT else 1


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))

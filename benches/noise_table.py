"""Noise at OUT, and by contributor, from a noise deck's two raw files.

    python3 benches/noise_table.py total   (benches/noise.sp: the IP with its drawn core)
    python3 benches/noise_table.py table   (benches/noise_parts.sp: the IP of its schematic parts)

The kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise, so ngspice's own total reads
low (or nan) with a switch of the enable logic on. The total here is the sum of every device
whose integrated contribution is finite and not negative; the devices left out are counted and
must all be logic devices (enable inverters, parks, pulls, the DAC's bit inverters and steering
switches), or no figure is printed. 'total' prints the total and the densities; 'table' adds
each group's share, by the schematic's device names (the drawn core's are renumbered, so its
devices fall in no group). Standard library only.
"""
import math
import os
import pathlib
import re
import struct
import sys

FREQUENCIES = {"1k": 1e3, "100k": 1e5, "1m": 1e6, "5m": 5e6}
# contributor groups, by the device's path below the IP's instance x1 (schematic names)
GROUPS = [
    ("pairs", r"xcore\.xin\.(xmn[12]|xmp[12]|xrn[12]|xrp[12])$"),
    ("mirrors", r"xcore\.xin\.(xmtl\d+|xmtr\d+|xmbl\d+|xmbr\d+)$"),
    ("floating", r"xcore\.xin\.(xmfn\d+|xmfp\d+)$"),
    ("cascodes", r"xcore\.xin\.(xmpcl|xmpcr|xmncl|xmncr)$"),
    ("damping", r"xcore\.xout\.xr\w*$"),
    ("tails", r"xcore\.xin\.(xmnt\d+|xmpt\d+)$"),
    ("driver", r"xcore\.xin\.(xmdn\d+|xmdp\d+)$"),
    ("output", r"xcore\.xout\.(xmp\d+|xmn\d+)$"),
    ("lines", r"xcore\.xlines\.\w+$"),
    ("bias", r"xbias\.\w+$"),
    ("trim", r"xtrim\.\w+$"),
]
# logic devices: switches and inverters, on or off, never in the signal path
LOGIC = (r"xbias\.(xmen\d|xmep\d|xmk\w+|xmse|xmsu1|xmstc)$|xtrim\.(xmbn\d+|xmbp\d+|xmin\d+|xmip\d+|xmsl\d+|xmsr\d+)$"
         r"|xcore\.xout\.(xmk\w+|xmpoff|xmnoff)$|xcore\.xlines\.(xmk\w+|xmstf)$")


def read_raw(path):
    """{name: [values]} of a binary ngspice raw file with real data."""
    data = path.read_bytes()
    head_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    header = data[:head_end].decode("latin-1").splitlines()
    count = points = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif line.startswith("Binary:"):
            break
        elif in_variables and line.strip():
            name = line.split()[1]
            names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    if count is None or points is None or len(names) != count:
        raise ValueError(f"{path.name}: a header that this reader does not know")
    values = struct.unpack(f"<{count * points}d", data[head_end:head_end + 8 * count * points])
    return {name: [values[p * count + k] for p in range(points)] for k, name in enumerate(names)}


def contributions(table, prefix):
    """{device path: vector} of whole-device contributions (no sub-parts) in a noise plot."""
    found = {}
    for name, vector in table.items():
        mos = re.match(rf"{prefix}\.m\.(.+)\.msky130_fd_pr__[np]fet_g5v0d10v5$", name)
        poly = re.match(rf"{prefix}_r\.(.+)\.(rbody|rhead)$", name)
        plain = re.match(rf"{prefix}_(r\w+?)$", name)
        if mos:
            found[mos.group(1)] = vector
        elif poly:
            key = poly.group(1)
            if key in found:
                found[key] = [math.hypot(a, b) if a == a and b == b else float("nan")
                              for a, b in zip(found[key], vector)]
            else:
                found[key] = vector
        elif plain and not re.search(r"_(1overf|thermal)$", name):
            found[plain.group(1)] = vector
    return found


def group_of(path):
    if not path.startswith("x1."):
        return "bench"
    inner = path[3:]
    for name, pattern in GROUPS:
        if re.match(pattern, inner):
            return name
    return "rest"


def main(mode):
    if mode not in ("total", "table"):
        print(f"noise_table: unknown mode {mode!r}; 'total' or 'table'")
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text(errors="replace")
    if "noise_operating_point_held" not in log:
        print("noise_table: the deck did not confirm its operating point against the power-up transient; no figure")
        return 1
    totals = contributions(read_raw(folder / "noise_totals.raw"), "onoise_total")
    spectra_raw = read_raw(folder / "noise_spectra.raw")
    spectra = contributions(spectra_raw, "onoise")
    frequency = spectra_raw["frequency"]
    included, excluded = {}, []
    for path, vector in totals.items():
        value = vector[0]
        if path.endswith("xrc"):
            continue
        if value != value or math.isinf(value) or value < 0:
            excluded.append(path)
        else:
            included[path] = value
    strangers = [path for path in excluded if not re.search(LOGIC, path[3:] if path.startswith("x1.") else path)]
    print(f"noise_excluded_count = {len(excluded)}")
    for path in sorted(excluded):
        print(f"noise_table: left out (negative or not finite): {path}")
    if strangers:
        print("noise_table: left out devices that are not logic: " + ", ".join(sorted(strangers)) + "; no figure")
        return 1
    # total and groups (rms over the analysis band, uV)
    power = {}
    for path, value in included.items():
        power[group_of(path)] = power.get(group_of(path), 0.0) + value * value
    total = sum(power.values())
    print(f"noise_uv = {1e6 * math.sqrt(total):.6g}")
    for name in ([g for g, _ in GROUPS] + ["rest", "bench"]) if mode == "table" else []:
        share = power.get(name, 0.0)
        print(f"noise_{name}_uv = {1e6 * math.sqrt(share):.6g}")
        print(f"noise_{name}_pct = {100 * share / total:.4g}")
    # densities (nV/rtHz) of the included devices, interpolated in log f
    density = [0.0] * len(frequency)
    for path in included:
        for k, value in enumerate(spectra[path]):
            density[k] += value * value
    for label, f in FREQUENCIES.items():
        k = max(i for i in range(len(frequency) - 1) if frequency[i] <= f)
        x = (math.log(f) - math.log(frequency[k])) / (math.log(frequency[k + 1]) - math.log(frequency[k]))
        value = math.exp((1 - x) * math.log(density[k]) + x * math.log(density[k + 1]))
        print(f"noise_nv_{label} = {1e9 * math.sqrt(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) == 2 else ""))

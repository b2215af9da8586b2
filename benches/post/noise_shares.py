#!/usr/bin/env python3
# ============================================================================
# noise_shares.py   OTA mirror and pair shares of output noise
# ============================================================================
"""Reads the per-device noise that the noise bench wrote at 10 Hz and the OTA
netlist that the run included, and prints the output noise of the OTA's
mirror (M3, M4) and input pair (M1, M2) as 'name = number'. Given the
divider's instance too, it prints the divider's output noise at 100 kHz.

Devices are found by their connections, not their names, because the
extracted OTA numbers its fingers anew on every layout change. A device that
is not found, or whose noise vector is missing, fails the run."""

import math
import os
import re
import sys
from pathlib import Path


class ShareError(Exception):
    pass


PAIR_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
MIRROR_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
RESISTOR_MODEL = "sky130_fd_pr__res_high_po"
OTA = "cicro_ota"
DIVIDER = "cicro_divider"

# name=value, where a quoted or braced value may hold spaces
PARAMETER = re.compile(r"""\w+\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\}|\S+)""")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read_deck(path, seen=None):
    """Lines of a deck with its relative includes read in, continuations joined."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise ShareError(f"{path}: no such file")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    text = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1].strip("'\"")):
            text += read_deck(path.parent / words[1].strip("'\""), seen)
        else:
            text.append(line)
    return text


def subcircuit(lines, name):
    """Devices of one subcircuit as (instance, nodes, model), lower case."""
    devices = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if devices is None:
            if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
                devices = []
            continue
        if head == ".ends":
            return devices
        if head.startswith("x"):
            plain = PARAMETER.sub(" ", line).lower().split()
            devices.append((plain[0], plain[1:-1], plain[-1]))
    if devices is None:
        raise ShareError(f"no subcircuit {name} in the deck")
    raise ShareError(f"subcircuit {name} has no .ends")


def classify(devices):
    """Pair and mirror devices of the OTA from their connections.

    The pair is every pfet_01v8_lvt with its gate on INP or INN. The mirror is
    every nfet_01v8_lvt whose gate is the pair's drain node other than N1
    (the diode node), which leaves out M6 and any dummy.
    """
    pair = [d for d in devices if d[2] == PAIR_MODEL and len(d[1]) == 4 and d[1][1] in ("inp", "inn")]
    for port in ("inp", "inn"):
        if not any(d[1][1] == port for d in pair):
            raise ShareError(f"no {PAIR_MODEL} with its gate on {port.upper()}")
    drains = {node for d in pair for node in (d[1][0], d[1][2]) if node != "cs"}
    diode = drains - {"n1"}
    if "n1" not in drains or len(diode) != 1:
        raise ShareError(f"the pair drains into {sorted(drains)}, not N1 and one diode node")
    diode = diode.pop()
    mirror = [d for d in devices if d[2] == MIRROR_MODEL and len(d[1]) == 4 and d[1][1] == diode]
    if not any(diode in (d[1][0], d[1][2]) for d in mirror):
        raise ShareError(f"no {MIRROR_MODEL} diode on node {diode}")
    if not any("n1" in (d[1][0], d[1][2]) for d in mirror):
        raise ShareError(f"no {MIRROR_MODEL} from node {diode} into N1")
    return pair, mirror


# ----------------------------------------------------------------------------
# Noise vectors
# ----------------------------------------------------------------------------

def read_vectors(path):
    """One row of wrdata with wr_vecnames and wr_singlescale, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise ShareError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 2:
        raise ShareError(f"{path}: expected a header and one row, found {len(rows)} lines")
    names, values = rows
    if len(names) != len(values):
        raise ShareError(f"{path}: {len(names)} names for {len(values)} values")
    vectors = {}
    for name, word in zip(names, values):
        try:
            value = float(word)
        except ValueError:
            raise ShareError(f"{path}: {name} is not a number ({word})") from None
        if not math.isfinite(value) or value < 0:
            raise ShareError(f"{path}: {name} is {word}")
        vectors[name.lower()] = value
    return vectors


def share(vectors, instance, devices):
    """Root sum of squares of the devices' output noise, V/rtHz."""
    total = 0.0
    for name, _, model in devices:
        key = f"onoise.m.{instance}.{name}.m{model}"
        if key not in vectors:
            raise ShareError(f"no noise vector {key}")
        total += vectors[key] ** 2
    return math.sqrt(total)


def shares(folder, instance, deck="run.sp", data="noise_devices.txt"):
    folder = Path(folder)
    pair, mirror = classify(subcircuit(read_deck(folder / deck), OTA))
    vectors = read_vectors(folder / data)
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise ShareError(f"{folder / data}: no onoise_spectrum or frequency")
    total = vectors["onoise_spectrum"]
    if total <= 0:
        raise ShareError(f"{folder / data}: output noise is {total}")
    mirror_noise = share(vectors, instance, mirror)
    pair_noise = share(vectors, instance, pair)
    if mirror_noise <= 0 or pair_noise <= 0 or max(mirror_noise, pair_noise) > total * (1 + 1e-6):
        raise ShareError(f"shares {mirror_noise:.3g} and {pair_noise:.3g} V/rtHz against {total:.3g} in all")
    return {
        "share_hz": vectors["frequency"],
        "vn_share_uv": 1e6 * total,
        "mirror_uv": 1e6 * mirror_noise,
        "pair_uv": 1e6 * pair_noise,
        "mirror_pct": 100 * (mirror_noise / total) ** 2,
        "pair_pct": 100 * (pair_noise / total) ** 2,
        "mirror_fingers": len(mirror),
        "pair_fingers": len(pair),
    }


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

def divider_units(devices):
    """Resistor units of the divider. Dummies, with both ends on one net, carry
    no signal and are left out."""
    units = [d for d in devices if d[2].startswith(RESISTOR_MODEL) and len(d[1]) == 3 and d[1][0] != d[1][1]]
    if not units:
        raise ShareError(f"no {RESISTOR_MODEL} unit in {DIVIDER}")
    return units


def resistor_noise(vectors, instance, name):
    """Output noise of one res_high_po, its body and heads in power, V/rtHz.
    The schematic's unit holds them directly and the extracted unit one level
    down, so both are found under the instance's name."""
    prefix = f"onoise_r.{instance}.{name}."
    parts = {key: value for key, value in vectors.items()
             if key.startswith(prefix) and key.endswith((".rbody", ".rhead"))}
    for part in (".rbody", ".rhead"):
        if not any(key.endswith(part) for key in parts):
            raise ShareError(f"no noise vector {prefix}...{part[1:]}")
    return math.sqrt(sum(value ** 2 for value in parts.values()))


def divider_share(folder, instance, deck="run.sp", data="noise_devices_100k.txt"):
    folder = Path(folder)
    units = divider_units(subcircuit(read_deck(folder / deck), DIVIDER))
    vectors = read_vectors(folder / data)
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise ShareError(f"{folder / data}: no onoise_spectrum or frequency")
    total = vectors["onoise_spectrum"]
    noise = math.sqrt(sum(resistor_noise(vectors, instance, name) ** 2 for name, _, _ in units))
    if noise <= 0 or noise > total * (1 + 1e-6):
        raise ShareError(f"divider share {noise:.3g} V/rtHz against {total:.3g} in all")
    return {
        "divider_hz": vectors["frequency"],
        "divider_nv": 1e9 * noise,
        "divider_pct": 100 * (noise / total) ** 2,
        "divider_units": len(units),
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (2, 3) or not all(re.fullmatch(r"[\w.]+", word) for word in argv[1:]):
        print("usage: noise_shares.py OTA_INSTANCE [DIVIDER_INSTANCE] (for example xdut.xota xdut.xdiv)",
              file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = shares(folder, argv[1].lower())
        if len(argv) == 3:
            figures.update(divider_share(folder, argv[2].lower()))
    except ShareError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

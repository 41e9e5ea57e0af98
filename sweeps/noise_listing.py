#!/usr/bin/env python3
"""Noise at the comparator inputs by device, referred to A - B, from a cmpnoise run.

Usage: python3 sweeps/noise_listing.py RUN_FOLDER [--low 1k] [--top 25]

RUN_FOLDER is the folder signoff sim left for one corner of the cmpnoise bench
(build/OUT/spec/cmpnoise/CORNER). Its deck is run again with a noise summary per
device, and each device's integrated noise is divided by the baseband gain at 200 kHz.
The columns after the total split each device's noise into decades of frequency.
"""
import argparse
import collections
import math
import pathlib
import re
import shutil
import subprocess

HEAD = """.control
set num_threads=1
ac dec 20 1k 100meg
let gain_all = mag(v(cmpp) - v(cmpn))/mag(v(outa) - v(outb))
meas ac gain find gain_all at=200k
print gain
"""

BAND = """noise v(cmpp, cmpn) iab dec 20 {low} {high} 1
print all > {name}
destroy all
"""

DECADES = ["10", "100", "1k", "10k", "100k", "1meg", "10meg", "100meg"]


def run(folder, low):
    edges = DECADES[DECADES.index(low):]
    bands = list(zip(edges, edges[1:]))
    control = HEAD + BAND.format(low=low, high="100meg", name="listing.txt")
    for index, (start, stop) in enumerate(bands):
        control += BAND.format(low=start, high=stop, name=f"listing{index}.txt")
    control += ".endc\n"

    deck = (folder / "run.sp").read_text()
    start = deck.index(".control")
    end = deck.index(".endc") + len(".endc\n")
    (folder / "listing.sp").write_text(deck[:start] + control + deck[end:])

    # ngspice reads the kit's OSDI models from the .spiceinit signoff wrote for the run
    init = folder.parents[2] / "spice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    log = subprocess.run(["ngspice", "-b", "listing.sp"], cwd=folder,
                         capture_output=True, text=True).stdout
    gain = float(re.search(r"^gain\s*=\s*(\S+)", log, re.M).group(1))
    texts = [(folder / f"listing{index}.txt").read_text() for index in range(len(bands))]
    return gain, (folder / "listing.txt").read_text(), bands, texts


def parse(text):
    total = None
    sources = collections.defaultdict(dict)
    for line in text.splitlines():
        if not line.startswith("onoise_total"):
            continue
        name, value = line.rsplit("=", 1)
        name, value = name.strip(), float(value)
        if name == "onoise_total":
            total = value
            continue
        name = name[len("onoise_total_"):]

        # devices from OSDI models: n.PATH.nMODEL[_SOURCE]; r3_cmc resistors: n.PATH.nr1[_SOURCE]
        match = re.match(r"n\.(.+?)\.n(sg13_lv_[np]mos|sg13_hv_[np]mos|r1)(?:_(.*))?$", name)
        if match:
            device, source = match.group(1), match.group(3) or ""
        else:
            device, _, source = name.partition("_")
        if source:
            key = source
            if key in sources[device]:
                key += "'"
            sources[device][key] = value
    return total, sources


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--low", default="1k")
    parser.add_argument("--top", type=int, default=25)
    args = parser.parse_args()

    gain, text, bands, texts = run(args.folder, args.low)
    total, sources = parse(text)
    split = [parse(part) for part in texts]

    rows = []
    for device, parts in sources.items():
        power = sum(value ** 2 for value in parts.values())
        if power <= 0:
            continue
        main_source = max(parts, key=parts.get)
        rows.append((math.sqrt(power) / gain * 1e6, device, main_source,
                     parts[main_source] / gain * 1e6))
    rows.sort(reverse=True)

    listed = math.sqrt(sum(row[0] ** 2 for row in rows))
    print(f"gain {gain:.3f}, total {total / gain * 1e6:.1f} uV at A - B "
          f"(sum over devices {listed:.1f} uV), from {args.low} to 100 MHz")
    header = "".join(f"{start + '-' + stop:>12}" for start, stop in bands)
    print(f"{'uV':>7}  {'share':>6}{header}  device  (largest source, uV)")
    print(f"{total / gain * 1e6:7.2f}  {100:5.1f}%"
          + "".join(f"{band_total / gain * 1e6:12.2f}" for band_total, _ in split) + "  all")
    for value, device, source, part in rows[:args.top]:
        share = (value / listed) ** 2 * 100
        columns = ""
        for _, band_sources in split:
            power = sum(v ** 2 for v in band_sources.get(device, {}).values())
            columns += f"{math.sqrt(power) / gain * 1e6:12.2f}"
        print(f"{value:7.2f}  {share:5.1f}%{columns}  {device}  ({source} {part:.2f})")


if __name__ == "__main__":
    main()

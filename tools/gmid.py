#!/usr/bin/env python3
import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools.rfmeas import MeasurementError, read_wrdata, run_ngspice  # noqa: E402

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CORNERS = ("tt", "ss", "ff")
LENGTHS_UM = (0.13, 0.18, 0.25, 0.5, 1.0, 2.0)
DRAIN_VOLTS = (0.3, 0.6)
WIDTH_UM = 10.0
TEMPERATURE_C = 27.0
GATE_START, GATE_STOP, GATE_STEP = 0.1, 1.2, 0.005
OUTPUT = ROOT / "build" / "gmid"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi")
PARAMETERS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "fug")
COLUMNS = ("l_um", "w_um", "vds_v", "vgs_v", "id_per_w_ua_um", "gm_id_per_v", "gm_gds", "ft_ghz")


class TableError(Exception):
    pass


# KIT

def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    library = kit / "models" / "cornerMOSlv.lib"
    if not library.is_file():
        raise TableError(f"{library} not found (check PDK_ROOT)")
    for name in OSDI_FILES:
        if not (kit / "osdi" / name).is_file():
            raise TableError(f"{kit / 'osdi' / name} not found")
    return kit


def check_names(device, corner):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r} (have {', '.join(DEVICES)})")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r} (have {', '.join(CORNERS)})")


def table_path(device, corner, folder=OUTPUT):
    check_names(device, corner)
    return Path(folder) / f"{DEVICES[device]}_{corner}.csv"


# DECK

def instance_name(length_index, drain_index):
    return f"xm{length_index}{drain_index}"


def probe(device, length_index, drain_index, parameter):
    return f"@n.{instance_name(length_index, drain_index)}.n{DEVICES[device]}[{parameter}]"


def write_deck(device, corner, folder, kit):
    # The pmos runs mirrored with source and bulk at ground, so its gate and drain are negative
    sign = 1 if device == "nmos" else -1
    lines = [f"gm/ID table of {DEVICES[device]} at {corner}",
             f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_{corner}",
             f".temp {TEMPERATURE_C:g}",
             "vg g 0 0"]
    for drain_index, volts in enumerate(DRAIN_VOLTS):
        lines.append(f"vd{drain_index} d{drain_index} 0 {sign * volts:g}")
    for length_index, length in enumerate(LENGTHS_UM):
        for drain_index in range(len(DRAIN_VOLTS)):
            lines.append(f"{instance_name(length_index, drain_index)} d{drain_index} g 0 0 {DEVICES[device]} "
                         f"w={WIDTH_UM:g}u l={length:g}u ng=1")

    vectors = [probe(device, length_index, drain_index, parameter)
               for length_index in range(len(LENGTHS_UM))
               for drain_index in range(len(DRAIN_VOLTS))
               for parameter in PARAMETERS]
    start, stop = sorted((sign * GATE_START, sign * GATE_STOP))
    lines += [".control"]
    lines += [f"pre_osdi {kit / 'osdi' / name}" for name in OSDI_FILES]
    lines += ["set num_threads=1",
              "set wr_vecnames",
              "set wr_singlescale",
              "save " + " ".join(vectors),
              f"dc vg {start:g} {stop:g} {GATE_STEP:g}",
              "wrdata table.txt " + " ".join(vectors),
              ".endc",
              ".end"]
    deck = Path(folder) / "table.cir"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# TABLE

def build(device, corner, folder=OUTPUT):
    path = table_path(device, corner, folder)
    path.unlink(missing_ok=True)
    kit = kit_folder()
    run_folder = Path(folder) / f"run_{device}_{corner}"
    run_folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(device, corner, run_folder, kit)
    run_ngspice(deck, run_folder, outputs=["table.txt"])
    sweep = read_wrdata(run_folder / "table.txt")

    expected = round((GATE_STOP - GATE_START) / GATE_STEP) + 1
    if len(sweep.scale) != expected:
        raise TableError(f"{device} {corner}: {len(sweep.scale)} gate points, expected {expected}")

    rows = []
    for length_index, length in enumerate(LENGTHS_UM):
        for drain_index, drain in enumerate(DRAIN_VOLTS):
            values = {parameter: sweep[probe(device, length_index, drain_index, parameter)]
                      for parameter in PARAMETERS}
            current, gm, gds = values["ids"], values["gm"], values["gds"]
            if np.any(current <= 0) or np.any(gm <= 0) or np.any(gds <= 0):
                raise TableError(f"{device} {corner} L={length:g}: ids, gm or gds not positive")

            # Add the overlap capacitances to cgg, because PSP leaves them out of cgg but not out of fug
            gate_capacitance = values["cgg"] + values["cgsol"] + values["cgdol"]
            transit_frequency = gm / (2 * math.pi * gate_capacitance)
            mismatch = np.max(np.abs(transit_frequency / values["fug"] - 1))
            if mismatch > 1e-3:
                raise TableError(f"{device} {corner} L={length:g}: fT differs from the model's fug by {mismatch:.1e}")

            for point in np.argsort(np.abs(sweep.scale)):
                rows.append((length, WIDTH_UM, drain, abs(sweep.scale[point]),
                             current[point] / WIDTH_UM * 1e6,
                             gm[point] / current[point], gm[point] / gds[point], transit_frequency[point] / 1e9))

    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])
    return path


def read_table(device, corner, folder=OUTPUT):
    path = table_path(device, corner, folder)
    if not path.is_file():
        raise TableError(f"{path} not found (build the tables first)")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise TableError(f"{path}: header is not {','.join(COLUMNS)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
            try:
                values = [float(text) for text in fields]
            except ValueError as error:
                raise TableError(f"{path}:{number}: not a number") from error
            if not all(math.isfinite(value) for value in values):
                raise TableError(f"{path}:{number}: non-finite value")
            rows.append(values)
    if not rows:
        raise TableError(f"{path}: no rows")
    return np.array(rows)


def lookup(device, corner, length, drain, gm_id, folder=OUTPUT):
    table = read_table(device, corner, folder)
    chosen = table[np.isclose(table[:, 0], length, rtol=1e-6) & np.isclose(table[:, 2], drain, rtol=1e-6)]
    if len(chosen) == 0:
        lengths = ", ".join(f"{value:g}" for value in sorted(set(table[:, 0])))
        drains = ", ".join(f"{value:g}" for value in sorted(set(table[:, 2])))
        raise TableError(f"no L={length:g} um VDS={drain:g} V in the table (L: {lengths} um, VDS: {drains} V)")

    # Search only above the gm/ID maximum, where gm/ID falls with VGS and a target has one row
    chosen = chosen[np.argsort(chosen[:, 3])]
    chosen = chosen[np.argmax(chosen[:, 5]):]

    # A target outside the table would return its edge row, which is not an answer
    low, high = chosen[:, 5].min(), chosen[:, 5].max()
    if not low <= gm_id <= high:
        raise TableError(f"gm/ID {gm_id:g} /V is outside {low:.3g} to {high:.3g} /V at L={length:g} um VDS={drain:g} V")
    return dict(zip(COLUMNS, chosen[np.argmin(np.abs(chosen[:, 5] - gm_id))]))


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the SG13G2 low-voltage MOSFETs")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="table folder")
    parser.add_argument("--device", action="append", help="build only this device (nmos, pmos)")
    parser.add_argument("--corner", action="append", help="build only this corner (tt, ss, ff)")
    parser.add_argument("--lookup", nargs=4, metavar=("DEVICE", "CORNER", "L_UM", "VDS_V"))
    parser.add_argument("--gmid", type=float, help="gm/ID target in 1/V for --lookup")
    options = parser.parse_args(arguments)

    try:
        if options.lookup:
            if options.gmid is None:
                parser.error("--lookup needs --gmid")
            device, corner, length, drain = options.lookup
            row = lookup(device, corner, float(length), float(drain), options.gmid, options.out)
            print(f"{DEVICES[device]} {corner} L={row['l_um']:g} um W={row['w_um']:g} um "
                  f"VDS={row['vds_v']:g} V gm/ID={row['gm_id_per_v']:.3g} /V: "
                  f"ID/W={row['id_per_w_ua_um']:.4g} uA/um VGS={row['vgs_v']:.3f} V "
                  f"fT={row['ft_ghz']:.4g} GHz gm/gds={row['gm_gds']:.4g}")
            return 0

        devices = options.device or list(DEVICES)
        corners = options.corner or list(CORNERS)
        for device in devices:
            for corner in corners:
                check_names(device, corner)
        options.out.mkdir(parents=True, exist_ok=True)
        for device in devices:
            for corner in corners:
                print(build(device, corner, options.out))
        return 0
    except (TableError, MeasurementError, ValueError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# gmid.py     gm/ID, gmb/ID and junction tables over VBS
# ============================================================================
"""Sweep one MOS in ngspice and write its sizing tables.

Voltages are kept in the nMOS sense for both polarities: positive vgs and vds
turn the device on, positive vbs forward-biases the source-bulk junction and
negative vbs reverse-biases it.  A pMOS at VSG = 0.4 V with its well 0.1 V
above the source is therefore vgs = 0.4, vbs = -0.1.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import measure


class GmidError(RuntimeError):
    """A sweep that did not run, or an output that cannot be trusted."""


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

QUANTITIES = ("id", "gm", "gmb", "gds", "ijs")


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    models: tuple
    instance: str
    probes: dict
    init: tuple = ()
    junction_sign: float = 1.0


def kit_device(name, corner="tt"):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root, "ihp-sg13g2/libs.tech")
    library = "cornerMOSlv.lib" if "_lv_" in name else "cornerMOShv.lib"
    polarity = -1 if name.endswith("pmos") else 1
    osdi = sorted(Path(kit, "ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise GmidError(f"no OSDI models under {kit}/ngspice/osdi")
    probe = f"n.xm1.n{name}"

    return Device(
        name=name,
        polarity=polarity,
        models=(f".lib {kit}/ngspice/models/{library} mos_{corner}",),
        instance=f"xm1 d g s b {name} w={{w}}u l={{l}}u ng=1",
        probes={"id": f"@{probe}[ids]", "gm": f"@{probe}[gm]", "gmb": f"@{probe}[gmb]",
                "gds": f"@{probe}[gds]", "ijs": f"@{probe}[ijs]"},
        init=tuple(f"osdi {path}" for path in osdi),
    )


# ----------------------------------------------------------------------------
# Sweep grid
# ----------------------------------------------------------------------------

@dataclass
class Grid:
    vgs: tuple = (-0.3, 1.2, 0.025)
    vds: tuple = (0.05, 1.25, 0.2)
    vbs: tuple = (-0.6, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4)
    lengths: tuple = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
    width: float = 10.0
    temps: tuple = (-20, 27, 105)
    points: dict = field(default_factory=dict)

    @staticmethod
    def count(start, stop, step):
        return int(round((stop - start) / step)) + 1

    def rows(self):
        return self.count(*self.vgs) * self.count(*self.vds)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(device, grid, length, temp):
    sign = device.polarity
    start, stop, step = grid.vgs
    dstart, dstop, dstep = grid.vds
    vectors = " ".join(device.probes[name] for name in QUANTITIES)
    lines = [f"{device.name} sweep, L = {length} um, {temp} C", *device.models, f".temp {temp}",
             "vg g 0 0", "vd d 0 0", "vb b 0 0", "vs s 0 0",
             device.instance.format(w=grid.width, l=length),
             ".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors} v(d) v(b)"]
    for index, vbs in enumerate(grid.vbs):
        lines += [f"alter vb dc = {sign * vbs:.6g}",
                  f"dc vg {sign * start:.6g} {sign * stop:.6g} {sign * step:.6g} "
                  f"vd {sign * dstart:.6g} {sign * dstop:.6g} {sign * dstep:.6g}",
                  f"wrdata vbs{index}.txt v(d) v(b) {vectors}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def read_wrdata(path, rows, columns):
    """Rows of numbers from one wrdata file; anything short or garbled raises."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: ngspice wrote no output")
    header = path.read_text().split("\n", 1)[0].split()
    if not header or not header[0].endswith("sweep") or len(header) != columns:
        raise GmidError(f"{path}: no vector-name header of {columns} columns")
    try:
        table = measure.read_wrdata(path, (), "op" if rows == 1 else "dc")
    except measure.MeasureError as error:
        raise GmidError(str(error)) from None
    data = np.column_stack([table[name.lower()] for name in header])
    if len(data) != rows:
        raise GmidError(f"{path}: {len(data)} rows, expected {rows}")
    return data


def tabulate(device, grid, length, folder):
    """Table rows for one length, from the wrdata files in folder."""
    sign = device.polarity
    table = []
    for index, vbs in enumerate(grid.vbs):
        data = read_wrdata(Path(folder, f"vbs{index}.txt"), grid.rows(), 8)
        vgs, vds, vb, ids, gm, gmb, gds, ijs = (data[:, column] for column in range(8))
        if not np.allclose(sign * vb, vbs, atol=1e-9):
            raise GmidError(f"{folder}: bulk at {vb[0]} V, expected vbs {vbs} V")
        for row in range(len(vgs)):
            current = ids[row]
            gain = (lambda value: value / current if current > 0 else float("nan"))
            table.append({
                "l_um": length, "vbs": vbs, "vds": round(sign * vds[row], 6), "vgs": round(sign * vgs[row], 6),
                "id_a": current, "id_w_a_um": current / grid.width,
                "gm_id": gain(gm[row]), "gmb_id": gain(gmb[row]), "gds_id": gain(gds[row]), "gds_s": gds[row],
                "ijs_w_a_um": device.junction_sign * ijs[row] / grid.width,
            })
    return table


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def simulate(device, grid, length, temp, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *device.init]) + "\n")
    (folder / "sweep.sp").write_text(deck(device, grid, length, temp))
    try:
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=600, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise GmidError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise GmidError(f"{folder}: ngspice timed out") from None
    (folder / "sweep.log").write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if line.lstrip().lower().startswith("error") or "fatal" in line.lower()]
    if run.returncode != 0 or errors:
        raise GmidError(f"{folder}: ngspice failed ({run.returncode}): {'; '.join(errors[:3])}")
    return tabulate(device, grid, length, folder)


COLUMNS = ("l_um", "vbs", "vds", "vgs", "id_a", "id_w_a_um", "gm_id", "gmb_id", "gds_id", "gds_s", "ijs_w_a_um")


def write_table(path, device, temp, grid, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# {device.name} at {temp} C, W = {grid.width} um, ng = 1; written by tools/gmid.py\n")
        handle.write("# nMOS sense: vbs > 0 forward-biases the source-bulk junction\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def build(device, grid, out, work=None, jobs=1, corner="tt"):
    """Every table of one device, one CSV a temperature."""
    work = Path(work or tempfile.mkdtemp(prefix="gmid_"))
    tasks = [(length, temp) for temp in grid.temps for length in grid.lengths]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(simulate, device, grid, length, temp,
                               work / f"{device.name}_{temp}C_L{length}"): (length, temp) for length, temp in tasks}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    paths = []
    for temp in grid.temps:
        rows = [row for length in grid.lengths for row in results[(length, temp)]]
        path = Path(out, f"{device.name}_{corner}_{temp}C.csv")
        write_table(path, device, temp, grid, rows)
        paths.append(path)
    return paths


# ----------------------------------------------------------------------------
# Look-up
# ----------------------------------------------------------------------------

def read_table(path):
    with Path(path).open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or set(rows[0]) != set(COLUMNS):
        raise GmidError(f"{path}: not a gmid table")
    return [{key: float(value) for key, value in row.items()} for row in rows]


def lookup(rows, l_um, vbs, vds, gm_id):
    """Interpolate one operating point along vgs, at a gm/ID in strong to weak inversion."""
    def nearest(values, target):
        return min(values, key=lambda value: abs(value - target))

    length = nearest({row["l_um"] for row in rows}, l_um)
    bias = nearest({row["vbs"] for row in rows}, vbs)
    drain = nearest({row["vds"] for row in rows}, vds)
    curve = sorted((row for row in rows if row["l_um"] == length and row["vbs"] == bias and row["vds"] == drain),
                   key=lambda row: row["vgs"])
    curve = [row for row in curve if math.isfinite(row["gm_id"]) and row["id_w_a_um"] > 1e-12]
    if not curve:
        raise GmidError(f"no current at L {length} um, vbs {bias} V, vds {drain} V")

    # Search from the weak-inversion peak towards strong inversion only, where
    # gm/ID falls with vgs; below the peak leakage gives meaningless ratios.
    peak = max(range(len(curve)), key=lambda index: curve[index]["gm_id"])
    curve = curve[peak:]
    for low, high in zip(curve, curve[1:]):
        if (low["gm_id"] - gm_id) * (high["gm_id"] - gm_id) <= 0 and low["gm_id"] != high["gm_id"]:
            share = (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"])
            point = {key: low[key] + share * (high[key] - low[key]) for key in low}
            point.update(l_um=length, vbs=bias, vds=drain, gm_id=gm_id)
            return point
    raise GmidError(f"gm/ID {gm_id} /V is not reached at L {length} um, vbs {bias} V, vds {drain} V")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def summary(out, corner):
    """gmb/gm of the lv pMOS at gm/ID 20 /V over vbs, the figure the OTA is sized from."""
    lines = ["# gmb/gm of sg13_lv_pmos at gm/ID = 20 /V, vds = 0.45 V; written by tools/gmid.py", "temp_c,l_um,vbs,gmb_gm,gmb_id,id_w_a_um"]
    for temp in Grid.temps:
        rows = read_table(Path(out, f"sg13_lv_pmos_{corner}_{temp}C.csv"))
        for length in (1.0, 2.0):
            for vbs in (0.2, 0.1, 0.0, -0.1, -0.2, -0.4):
                point = lookup(rows, length, vbs, 0.45, 20.0)
                lines.append(f"{temp},{length},{vbs},{point['gmb_id'] / point['gm_id']:.4f},"
                             f"{point['gmb_id']:.4g},{point['id_w_a_um']:.4g}")
    path = Path(out, f"summary_{corner}.csv")
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    tables = commands.add_parser("tables", help="sweep devices and write CSV tables")
    tables.add_argument("devices", nargs="*", default=["sg13_lv_pmos", "sg13_lv_nmos"])
    tables.add_argument("--out", default="build/gmid")
    tables.add_argument("--work", default=None)
    tables.add_argument("--corner", default="tt")
    tables.add_argument("--jobs", type=int, default=1)
    point = commands.add_parser("lookup", help="one operating point from a table")
    point.add_argument("table")
    point.add_argument("--l", type=float, required=True, help="length in um")
    point.add_argument("--vbs", type=float, required=True, help="nMOS sense: > 0 forward")
    point.add_argument("--vds", type=float, required=True)
    point.add_argument("--gm-id", type=float, required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "tables":
            grid = Grid()
            for name in arguments.devices:
                work = Path(arguments.work) / name if arguments.work else None
                for path in build(kit_device(name, arguments.corner), grid, arguments.out, work,
                                  arguments.jobs, arguments.corner):
                    print(path)
            if "sg13_lv_pmos" in arguments.devices:
                print(summary(arguments.out, arguments.corner))
        else:
            result = lookup(read_table(arguments.table), arguments.l, arguments.vbs, arguments.vds, arguments.gm_id)
            for key in COLUMNS:
                print(f"{key:12s} {result[key]:.5g}")
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""gm/ID tables of the kit's low-voltage MOS devices, and sizing from them.

The sweep is a plain ngspice DC run of one 10 um wide device per channel
length: drain current at VDS and at VDS + DV for gm and gds, and gate
capacitance from operating points on a coarser grid for fT.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from ..measure import spice, wrdata

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
VDS = 0.4
DV = 0.05
STEP = 0.005
VGS_MAX = 1.2
CAP_STEP = 0.05

TABLE_COLUMNS = ["l_um", "vgs", "id_w", "gm_id", "gm_gds", "ft_hz"]


class TableError(ValueError):
    pass


# SWEEP DECK
def sweep_deck(device, corner, length_um, folder):
    sign = 1 if device == "nmos" else -1
    name = DEVICES[device]
    inst = f"@n.xm1.n{name}"
    count = int(round(VGS_MAX / CAP_STEP)) + 1
    points = " ".join(f"{sign * k * CAP_STEP:.3f}" for k in range(count))
    return f"""gm/ID sweep {name} l={length_um}u {corner}
{spice.header(corner)}
vd d 0 {sign * VDS}
vg g 0 0
XM1 d g 0 0 {name} w={WIDTH_UM}u l={length_um}u ng=1
.control
dc vg 0 {sign * VGS_MAX} {sign * STEP}
let vgs = {sign}*v(g)
let id0 = {-sign}*i(vd)
wrdata {folder}/iv0.txt vgs id0
alter vd dc = {sign * (VDS + DV)}
dc vg 0 {sign * VGS_MAX} {sign * STEP}
let vgs = {sign}*v(g)
let id1 = {-sign}*i(vd)
wrdata {folder}/iv1.txt vgs id1
alter vd dc = {sign * VDS}
foreach vset {points}
  alter vg dc = $vset
  op
  let cap = {inst}[cgg]
  echo "cgg $vset $&cap"
end
.endc
.end
"""


# READING
def read_columns(path, names):
    """Named vectors of a wrdata file written by the sweep deck."""
    try:
        data = wrdata.read(path, names)
    except wrdata.WrdataError as exc:
        raise TableError(str(exc)) from exc
    return {name: data[name] for name in names}


def read_table(path):
    """Read a gm/ID table written by write_table."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise TableError(f"{path}: empty file")
        missing = [c for c in TABLE_COLUMNS if c not in reader.fieldnames]
        if missing:
            raise TableError(f"{path}: missing column {', '.join(missing)}")
        columns = {c: [] for c in TABLE_COLUMNS}
        for number, row in enumerate(reader, 2):
            for c in TABLE_COLUMNS:
                text = row.get(c)
                if text is None or text == "":
                    raise TableError(f"{path}:{number}: no value for {c}")
                try:
                    value = float(text)
                except ValueError as exc:
                    raise TableError(f"{path}:{number}: {c}: {exc}") from exc
                if not math.isfinite(value):
                    raise TableError(f"{path}:{number}: {c} is not finite")
                columns[c].append(value)
    if not columns["l_um"]:
        raise TableError(f"{path}: no rows")
    return {c: np.array(v) for c, v in columns.items()}


def parse_caps(log):
    """Gate capacitance lines ('cgg VGS C') printed by the sweep deck."""
    vgs, cgg = [], []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["cgg"]:
            continue
        if len(fields) != 3:
            raise TableError(f"garbled capacitance line: {line!r}")
        try:
            v, c = abs(float(fields[1])), float(fields[2])
        except ValueError as exc:
            raise TableError(f"garbled capacitance line: {line!r}") from exc
        if not (math.isfinite(c) and c > 0):
            raise TableError(f"capacitance is not a positive number: {line!r}")
        vgs.append(v)
        cgg.append(c)
    if len(vgs) < 3:
        raise TableError("the sweep printed too few capacitance lines")
    return {"vgs": np.array(vgs), "cgg": np.array(cgg)}


# DERIVED FIGURES
def derive(vgs, ids, ids_dv, dv, cg_vgs=None, cgg=None):
    """gm/ID, current density, intrinsic gain and fT from one sweep.

    gm is the central difference of ID in VGS and gds the difference over dv
    in VDS. Points below 1 pA, or where gm is not positive, are dropped.
    """
    vgs = np.asarray(vgs, dtype=float)
    ids = np.asarray(ids, dtype=float)
    ids_dv = np.asarray(ids_dv, dtype=float)
    if vgs.ndim != 1 or len(vgs) < 3 or ids.shape != vgs.shape or ids_dv.shape != vgs.shape:
        raise TableError("sweep vectors must be one-dimensional, equally long and at least 3 points")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(ids)) and np.all(np.isfinite(ids_dv))):
        raise TableError("sweep holds a value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise TableError("VGS must rise through the sweep")
    if dv <= 0:
        raise TableError("dv must be positive")
    gm = np.gradient(ids, vgs)
    gds = (ids_dv - ids) / dv
    keep = (ids > 1e-12) & (gm > 0)
    if not np.any(keep):
        raise TableError("no point of the sweep has positive current and positive gm")
    out = {
        "vgs": vgs[keep],
        "id": ids[keep],
        "gm_id": gm[keep] / ids[keep],
        "gm_gds": np.where(gds[keep] > 0, gm[keep] / np.maximum(gds[keep], 1e-30), np.inf),
    }
    if cgg is not None:
        cg = np.interp(vgs[keep], np.asarray(cg_vgs, float), np.asarray(cgg, float))
        out["ft_hz"] = gm[keep] / (2 * math.pi * cg)
    else:
        out["ft_hz"] = np.full(keep.sum(), np.nan)
    return out


def write_table(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_COLUMNS)
        for row in rows:
            writer.writerow([f"{v:.6g}" for v in row])


def build(device, corner, outdir, lengths=LENGTHS_UM):
    outdir = Path(outdir)
    rows = []
    for length in lengths:
        folder = outdir / "runs" / f"{corner}_{device}_{length}"
        folder.mkdir(parents=True, exist_ok=True)
        log = spice.run(sweep_deck(device, corner, length, folder.resolve()), folder)
        first = read_columns(folder / "iv0.txt", ["vgs", "id"])
        second = read_columns(folder / "iv1.txt", ["vgs", "id"])
        cg = parse_caps(log)
        iv = {"vgs": first["vgs"], "id": first["id"], "id_dv": second["id"]}
        table = derive(iv["vgs"], iv["id"], iv["id_dv"], DV, cg["vgs"], cg["cgg"])
        for i in range(len(table["vgs"])):
            rows.append([length, table["vgs"][i], table["id"][i] / WIDTH_UM, table["gm_id"][i],
                         table["gm_gds"][i], table["ft_hz"][i]])
    target = outdir / f"{corner}_{device}.csv"
    write_table(target, rows)
    return target


# SIZING
def lookup(table, length_um, gm_id):
    """Current density (A/um), intrinsic gain and fT at one gm/ID and length.

    The strong-inversion side of the curve is used, where gm/ID falls as the
    current density rises.
    """
    lengths = np.unique(table["l_um"])
    if not np.any(np.isclose(lengths, length_um)):
        raise TableError(f"length {length_um} um is not in the table ({', '.join(map(str, lengths))})")
    pick = np.isclose(table["l_um"], length_um)
    gmid = table["gm_id"][pick]
    order = np.argsort(table["id_w"][pick])
    density = table["id_w"][pick][order]
    gmid = gmid[order]
    peak = int(np.argmax(gmid))
    side_gmid = gmid[peak:][::-1]
    side_density = density[peak:][::-1]
    if not side_gmid[0] <= gm_id <= side_gmid[-1]:
        raise TableError(f"gm/ID {gm_id} is outside {side_gmid[0]:.2f}..{side_gmid[-1]:.2f} at L = {length_um} um")
    id_w = float(np.interp(gm_id, side_gmid, side_density))
    gain = float(np.interp(id_w, density, table["gm_gds"][pick][order]))
    ft = float(np.interp(id_w, density, table["ft_hz"][pick][order]))
    return {"id_w": id_w, "gm_gds": gain, "ft_hz": ft}


def width_for(table, length_um, gm_id, current):
    """Width in um that carries current at the given gm/ID."""
    if current <= 0:
        raise TableError("current must be positive")
    return current / lookup(table, length_um, gm_id)["id_w"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build", help="sweep the devices and write the tables")
    make.add_argument("--corner", action="append", choices=sorted(spice.CORNERS))
    make.add_argument("--device", action="append", choices=sorted(DEVICES))
    make.add_argument("--out", default="build/gmid")
    size = sub.add_parser("size", help="width for a current at a gm/ID")
    size.add_argument("--table", required=True)
    size.add_argument("--l", type=float, required=True, help="channel length in um")
    size.add_argument("--gmid", type=float, required=True)
    size.add_argument("--id", type=float, required=True, help="drain current in A")
    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            for corner in args.corner or sorted(spice.CORNERS):
                for device in args.device or sorted(DEVICES):
                    print(build(device, corner, args.out))
        else:
            table = read_table(args.table)
            point = lookup(table, args.l, args.gmid)
            width = args.id / point["id_w"]
            print(f"w = {width:.3f} um  id/w = {point['id_w'] * 1e6:.3f} uA/um  "
                  f"gm/gds = {point['gm_gds']:.1f}  fT = {point['ft_hz'] / 1e9:.2f} GHz")
    except (TableError, spice.SimulationError) as exc:
        print(f"gmid: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""gm/ID and bipolar tables from the kit's models, written to build/gmid."""

import argparse
import pathlib

import numpy as np

from kusxo import kit

MOS = {
    "lv_nmos": dict(model="sg13_lv_nmos", sign=1, vds=0.6, vmax=1.3, lengths=[0.13, 0.3, 0.5, 1.0]),
    "hv_nmos": dict(model="sg13_hv_nmos", sign=1, vds=1.0, vmax=2.5, lengths=[0.45, 0.6, 1.0, 2.0]),
    "hv_pmos": dict(model="sg13_hv_pmos", sign=-1, vds=1.0, vmax=2.5, lengths=[0.4, 0.6, 1.0, 2.0]),
}
WIDTH_UM = 10.0
STEP = 0.01
DVDS = 0.05


def mos_deck(device, length, vds, corner):
    spec = MOS[device]
    s = spec["sign"]
    w = WIDTH_UM
    return f"""gmid {device} L={length}u
{kit.header(corner)}
Vg g 0 0
Vd d 0 {s * vds}
Xm d g 0 0 {spec['model']} w={w}u l={length}u ng=1 as={w * 0.34}p ad={w * 0.34}p ps={2 * w + 0.68}u pd={2 * w + 0.68}u
.control
dc Vg 0 {s * spec['vmax']} {s * STEP}
let id = {-s}*i(Vd)
wrdata table.txt id
.endc
.end
"""


def npn_deck(nx, corner):
    return f"""gmid npn13G2 Nx={nx}
{kit.header(corner)}
Vb b 0 0.6
Vc c 0 0.9
Xq c b 0 0 npn13G2 Nx={nx}
.control
dc Vb 0.6 1.0 0.002
let ic = -i(Vc)
let ib = -i(Vb)
wrdata table.txt ic ib
.endc
.end
"""


def read_table(path, columns):
    data = np.loadtxt(path)
    # wrdata repeats the sweep value before each vector
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def mos_table(device, length, corner, folder):
    spec = MOS[device]
    currents = []
    for vds in (spec["vds"], spec["vds"] + DVDS):
        run = folder / f"{device}_{length}_{vds}"
        kit.run(mos_deck(device, length, vds, corner), run)
        vgs, (current,) = read_table(run / "table.txt", 1)
        currents.append(current)
    vgs = np.abs(vgs)
    current = currents[0]
    gm = np.gradient(current, vgs)
    gds = (currents[1] - currents[0]) / DVDS
    ok = current > 1e-12
    return dict(
        vgs=vgs[ok], id=current[ok], id_per_um=current[ok] / WIDTH_UM,
        gm_id=gm[ok] / current[ok], gain=gm[ok] / np.maximum(gds[ok], 1e-15),
    )


def npn_table(nx, corner, folder):
    run = folder / f"npn_{nx}"
    kit.run(npn_deck(nx, corner), run)
    vbe, (ic, ib) = read_table(run / "table.txt", 2)
    gm = np.gradient(ic, vbe)
    return dict(vbe=vbe, ic=ic, ib=ib, beta=ic / ib, gm=gm, gm_ic=gm / ic)


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[n] for n in names])
    np.savetxt(path, rows, header=" ".join(names), fmt="%.6g")


def at_gm_id(table, gm_id):
    """Current density and VGS where the table passes a gm/ID value (strong side)."""
    order = np.argsort(table["gm_id"])
    gm_ids = table["gm_id"][order]
    return (
        float(np.interp(gm_id, gm_ids, table["id_per_um"][order])),
        float(np.interp(gm_id, gm_ids, table["vgs"][order])),
    )


def build(out, corners):
    out = pathlib.Path(out)
    for corner in corners:
        folder = out / corner
        folder.mkdir(parents=True, exist_ok=True)
        for device, spec in MOS.items():
            for length in spec["lengths"]:
                table = mos_table(device, length, corner, folder / "runs")
                write(folder / f"{device}_L{length}.txt", table)
        for nx in (1, 10):
            write(folder / f"npn13G2_Nx{nx}.txt", npn_table(nx, corner, folder / "runs"))


def load(path):
    with open(path) as handle:
        names = handle.readline().lstrip("# ").split()
    data = np.loadtxt(path, ndmin=2)
    return {n: data[:, k] for k, n in enumerate(names)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", action="append")
    args = parser.parse_args()
    build(args.out, args.corner or ["tt"])


if __name__ == "__main__":
    main()

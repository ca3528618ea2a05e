import os
import sys
from pathlib import Path

import numpy

from koltap import ngspice

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tables"

# DEVICES
# pfet_01v8_lvt is modelled from L = 0.35 um only, and the native device from 0.5 um.
DEVICES = {
    "nfet_01v8": ("n", (0.15, 0.3, 0.5, 1.0)),
    "pfet_01v8": ("p", (0.15, 0.3, 0.5, 1.0)),
    "nfet_01v8_lvt": ("n", (0.15, 0.3, 0.5, 1.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0)),
    "nfet_03v3_nvt": ("n", (0.5,)),
}
WIDTH = 5.0  # um, one finger
DIFFUSION = 0.29  # um, source and drain extension of a one-finger device
DRAIN_VOLTS = (0.6, 0.3)
GM_ID = numpy.arange(5.0, 25.01, 2.5)
SWEEP = (-0.6, 1.9, 0.005)  # gate volts, start stop step
FLOOR = 1e-8  # A/um, least drain current density tabulated

# VARACTORS
VARACTORS = ("cap_var_lvt", "cap_var_hvt")
VARACTOR_SIZE = (5.0, 0.5)  # um, width and length of the kit's default cell
VARACTOR_VOLTS = numpy.round(numpy.arange(-1.8, 1.801, 0.1), 2)
RAMP_RATE = 1e6  # V/s, slow enough that the well resistance drops nothing

COLUMNS = ("l_um", "vds_v", "gm_id", "id_w_ua_um", "vgs_v", "vth_v", "vdsat_v",
           "ft_ghz", "cgg_gm_ps", "gm_gds", "cgg_ff_um")
DEVICE_VECTORS = ("cgg", "cgso", "cgdo", "cgbo", "vdsat", "vth", "gds")


def instance(device, length):
    return f"x{device}_{str(length).replace('.', 'p')}"


def vector(device, length, name):
    return f"@m.{instance(device, length)}.msky130_fd_pr__{device}[{name}]"


def ammeter(device, length):
    return f"i(v{instance(device, length)[1:]})"


def sweep_deck(header):
    lines = ["* gm/ID sweep of the kit devices", header, ""]
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    for device, (polarity, lengths) in DEVICES.items():
        gate, drain = f"g{polarity}", f"d{polarity}"
        for length in lengths:
            name = instance(device, length)
            lines.append(f"v{name[1:]} {drain} {name}_d 0")
            lines.append(f"{name} {name}_d {gate} 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                         f"ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}")
    lines += ["vgn gn 0 0", "vdn dn 0 0", "vgp gp 0 0", "vdp dp 0 0", "",
              ".control", "set wr_singlescale", "set wr_vecnames"]

    start, stop, step = SWEEP
    for polarity in "np":
        names = []
        for device, (kind, lengths) in DEVICES.items():
            if kind != polarity:
                continue
            for length in lengths:
                names.append(ammeter(device, length))
                names += [vector(device, length, item) for item in DEVICE_VECTORS]
        sign = 1 if polarity == "n" else -1
        for volts in DRAIN_VOLTS:
            lines += [
                "reset",
                f"alter vd{polarity} dc = {sign * volts}",
                "save " + " ".join(names),
                f"dc vg{polarity} {sign * start} {sign * stop} {sign * step}",
                f"wrdata sweep_{polarity}_{volts}.txt " + " ".join(names),
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def varactor_deck(header):
    width, length = VARACTOR_SIZE
    names = [f"v{kind}" for kind in VARACTORS]

    # Ramp a little past both ends, so the table's end points see a settled slope
    start, stop = VARACTOR_VOLTS[0] - 0.1, VARACTOR_VOLTS[-1] + 0.1
    ramp = (stop - start) / RAMP_RATE
    lines = ["* C-V of the MOS varactors", header, "", "* gate ramp with the well and substrate grounded",
             f"vgate gate 0 pwl(0 {start} 1e-6 {start} {1e-6 + ramp:.4e} {stop})"]
    for kind, name in zip(VARACTORS, names):
        lines += [f"{name} gate gate_{kind} 0",
                  f"x{kind} gate_{kind} 0 0 sky130_fd_pr__{kind} w={width} l={length}"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", f"tran 5n {1e-6 + ramp:.4e} 0 5n",
              "wrdata varactor.txt v(gate) " + " ".join(f"i({name})" for name in names), ".endc", ".end", ""]
    return "\n".join(lines)


# READING
def read_columns(path, names):
    """Columns of a wrdata file, by name, refusing a file that lacks one or is garbled."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no sweep file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RuntimeError(f"{path}: too few lines")
    header = [name.lower() for name in lines[0].split()]
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"{path}: {error}") from error
    if data.shape[1] != len(header):
        raise RuntimeError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not numpy.all(numpy.isfinite(data)):
        raise RuntimeError(f"{path}: a value is not finite")
    columns = {}
    for name in ["scale", *names]:
        key = header[0] if name == "scale" else name.lower()
        if key not in header:
            raise RuntimeError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(key)]
    return columns


# MEASUREMENT
def gm_id_table(polarity, gate, current, device, width, targets=GM_ID):
    """Rows at each reachable gm/ID, from a gate sweep of one device at one drain voltage.

    gate and current are as the deck sees them (negative for a pfet), width is in um, and device
    holds the kit's own figures along the sweep: cgg, cgso, cgdo, cgbo, vdsat, vth, gds.
    """
    sign = {"n": 1.0, "p": -1.0}.get(polarity)
    if sign is None:
        raise ValueError(f"polarity must be n or p, not {polarity!r}")
    gate = sign * numpy.asarray(gate, float)
    drain = sign * numpy.asarray(current, float)  # the ammeter reads current into the drain
    missing = [name for name in DEVICE_VECTORS if name not in device]
    if missing:
        raise ValueError(f"the sweep lacks {', '.join(missing)}")
    device = {name: numpy.asarray(device[name], float) for name in DEVICE_VECTORS}
    if gate.ndim != 1 or len(gate) < 10 or any(len(item) != len(gate) for item in [drain, *device.values()]):
        raise ValueError("the sweep needs at least ten points in equal columns")
    if not all(numpy.all(numpy.isfinite(item)) for item in [gate, drain, *device.values()]):
        raise ValueError("a value of the sweep is not finite")
    if not numpy.all(numpy.diff(gate) > 0):
        raise ValueError("the gate sweep must rise (check the polarity)")
    if drain[-1] <= 0 or drain[-1] < drain[0]:
        raise ValueError("the drain current must be positive and grow with the gate (check the polarity)")

    gm = numpy.gradient(drain, gate)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        ratio = numpy.where(drain > 0, gm / drain, 0.0)
    capacitance = device["cgg"] + device["cgso"] + device["cgdo"] + device["cgbo"]

    # Take each crossing nearest strong inversion, and stop at the leakage floor. The short pfet's
    # gm/ID is not monotonic in weak inversion, and junction leakage bends it further down.
    usable = drain >= FLOOR * width
    rows = []
    for target in targets:
        reached = numpy.nonzero((ratio[:-1] >= target) & (ratio[1:] < target) & usable[:-1])[0]
        if not reached.size:
            continue
        lower = reached[-1]
        upper = lower + 1
        weight = (ratio[lower] - target) / (ratio[lower] - ratio[upper])

        def at(values):
            return values[lower] + weight * (values[upper] - values[lower])

        transconductance, cgg = at(gm), at(capacitance)
        rows.append({
            "gm_id": float(target),
            "id_w_ua_um": at(drain) * 1e6 / width,
            "vgs_v": at(gate),
            "vth_v": at(device["vth"]),
            "vdsat_v": at(device["vdsat"]),
            "ft_ghz": transconductance / (2 * numpy.pi * cgg) * 1e-9,
            "cgg_gm_ps": cgg / transconductance * 1e12,
            "gm_gds": transconductance / at(device["gds"]),
            "cgg_ff_um": cgg * 1e15 / width,
        })
    return rows


def capacitance_voltage(time, volts, current, points):
    """Small-signal capacitance at each point from a slow voltage ramp and the source's current."""
    time, volts, current = (numpy.asarray(item, float) for item in (time, volts, current))
    if time.ndim != 1 or len(time) < 10 or volts.shape != time.shape or current.shape != time.shape:
        raise ValueError("the ramp needs at least ten points in equal columns")
    rising = numpy.gradient(volts, time) > 0
    if rising.sum() < 10:
        raise ValueError("the voltage does not ramp")
    volts, slope, current = volts[rising], numpy.gradient(volts, time)[rising], current[rising]
    points = numpy.asarray(points, float)
    if points.min() < volts.min() - 1e-6 or points.max() > volts.max() + 1e-6:
        raise ValueError("a point lies outside the ramp")
    capacitance = numpy.interp(points, volts, -current / slope)
    if numpy.any(capacitance <= 0):
        raise ValueError("a capacitance is not positive (check the current's sign)")
    return capacitance


# TABLES
def format_value(value):
    return f"{value:.4g}"


def write_table(path, title, columns, rows):
    if not rows:
        raise RuntimeError(f"{path.name}: no rows")
    lines = [f"# generated by koltap/sizing.py (make tables): {title}", ",".join(columns)]
    lines += [",".join(format_value(row[name]) for name in columns) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def sweep_corner(header, folder):
    ngspice.run(sweep_deck(header), folder, "sweep")
    tables = {}
    for device, (polarity, lengths) in DEVICES.items():
        rows = []
        for volts in DRAIN_VOLTS:
            names = []
            for length in lengths:
                names += [ammeter(device, length)] + [vector(device, length, item) for item in DEVICE_VECTORS]
            columns = read_columns(folder / f"sweep_{polarity}_{volts}.txt", names)
            for length in lengths:
                kit = {item: columns[vector(device, length, item)] for item in DEVICE_VECTORS}
                found = gm_id_table(polarity, columns["scale"], columns[ammeter(device, length)], kit, WIDTH)
                if not found:
                    raise RuntimeError(f"{device} L={length}: no gm/ID in {GM_ID[0]} to {GM_ID[-1]} reached")
                rows += [dict(row, l_um=length, vds_v=volts) for row in found]
        tables[device] = rows

    ngspice.run(varactor_deck(header), folder, "varactor")
    names = [f"i(v{kind})" for kind in VARACTORS]
    ramp = read_columns(folder / "varactor.txt", ["v(gate)", *names])
    varactors = {}
    for kind, name in zip(VARACTORS, names):
        # the ammeter sits between the ramp and the gate, so it reads the charging current as positive
        farads = capacitance_voltage(ramp["scale"], ramp["v(gate)"], -ramp[name], VARACTOR_VOLTS)
        varactors[kind] = [{"v_gate_well_v": volts, "c_ff": c * 1e15} for volts, c in zip(VARACTOR_VOLTS, farads)]
    return tables, varactors


def figures(tables, varactors):
    """A few headline numbers, printed for the log."""
    found = {}
    for device in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"):
        for row in tables[device]:
            if row["l_um"] == 0.15 and row["vds_v"] == 0.6 and row["gm_id"] in (10.0, 15.0):
                tag = f"{device}_l0p15_gmid{int(row['gm_id'])}"
                found[f"vgs_{tag}"] = row["vgs_v"]
                found[f"ft_ghz_{tag}"] = row["ft_ghz"]
    for kind, rows in varactors.items():
        farads = [row["c_ff"] for row in rows]
        found[f"{kind}_cmax_cmin"] = max(farads) / min(farads)
    return found


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise RuntimeError("$SIGNOFF_CORNER is not set: run this under signoff")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sizing" / corner)
    # Signoff takes a command that never reads the cell netlist for one unrelated to the cells,
    # so the netlist rides along in the decks unused.
    tables, varactors = sweep_corner(ngspice.header() + "\n" + ngspice.netlist(), folder)

    TABLES.mkdir(exist_ok=True)
    for device, rows in tables.items():
        title = (f"sky130_fd_pr__{device} at corner {corner}, W = {WIDTH} um one finger, VSB = 0, "
                 f"magnitudes for a pfet, vth and vdsat as the kit reports them")
        write_table(TABLES / f"gmid_{device}_{corner}.csv", title, COLUMNS, rows)
    width, length = VARACTOR_SIZE
    for kind, rows in varactors.items():
        title = (f"sky130_fd_pr__{kind} W = {width} um L = {length} um at corner {corner}, "
                 f"C at the gate with well and substrate at AC ground")
        write_table(TABLES / f"cv_{kind}_{corner}.csv", title, ("v_gate_well_v", "c_ff"), rows)

    for name, value in figures(tables, varactors).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        sys.exit(1)

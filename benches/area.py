"""Area estimate of the blocks that are not drawn, from their devices, scaled by the drawn line."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "build", "spice")
LEF = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")

# Footprint of one device, um2: the diffusion of nf fingers of width W/nf, with 0.58 um of
# contacted diffusion each side of a gate (the kit's 0.17 contact, 0.06 + 0.055 enclosures and
# 0.235 poly spacing), framed by 0.5 um for implant and well spacing.
SD = 0.58
FRAME = 0.5
MIM_FRAME = 0.5     # capm enclosure and spacing round a MIM plate
RES_PITCH = 1.5     # poly resistor, a 0.35 um bar at 1.5 um pitch with its head contacts
RES_HEADS = 2.0
STD_UTIL = 0.7      # kit cells at 70 % of their placed rows
# Drawn delay line: its bounding box (signoff run of signoff/rp_dline.toml, commit b63b6f7).
DLINE_DRAWN_UM2 = 49608.0
# The spine: eight phases of 0.3 um met3 between grounded 0.3 um shields at 0.3 um spacing
# (spice/rp_spine.spice's wire estimate), 600 um long.
SPINE_PITCH_UM = 1.2
SPINE_LEN_UM = 600.0

# The blocks of rp_core that are not drawn, with their counts in rp_core (spice/rp_core.spice,
# spice/rp_ring.spice and spice/rp_spine.spice: 16 ring taps, three reference taps and 64
# repeaters of two rp_spbuf each on the spine)
BLOCKS = {"rp_vbias": 1, "rp_ibias": 1, "rp_refbuf": 1, "rp_pfd": 1, "rp_cp": 1, "rp_vwin": 1,
          "rp_div8": 1, "rp_spbuf": 16 + 3 + 64}


class AreaError(RuntimeError):
    pass


def params(line):
    return {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*'?([^\s']+)'?", line)}


def num(v, where):
    try:
        return float(v)
    except ValueError:
        raise AreaError(f"{where}: size '{v}' is not a number") from None


def subckts(path):
    """{name: [instance lines]} of a SPICE file (continuations joined)."""
    with open(path) as fh:
        text = re.sub(r"\n\+", " ", fh.read())
    out, cur = {}, None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            cur = low.split()[1]
            out[cur] = []
        elif low.startswith(".ends"):
            cur = None
        elif cur and low and low[0] == "x":
            out[cur].append(line.strip())
    return out


def cell_sizes(pdk):
    path = os.path.join(pdk, LEF)
    if not os.path.isfile(path):
        raise AreaError(f"kit LEF not found: {path}")
    sizes, cur = {}, None
    with open(path) as fh:
        for line in fh:
            m = re.match(r"\s*MACRO\s+(\S+)", line)
            if m:
                cur = m.group(1)
            m = re.match(r"\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", line)
            if m and cur:
                sizes[cur] = float(m.group(1)) * float(m.group(2))
    return sizes


def footprint(line, where):
    """(kind, um2 or the kit cell's name) of one instance line: kind mos, passive or cell."""
    low = line.lower()
    p = params(low)
    m = int(num(p.get("m", p.get("mult", "1")), where))      # xschem writes mult and m alike
    if "__pfet_01v8" in low or "__nfet_01v8" in low:
        w, l, nf = num(p["w"], where), num(p["l"], where), int(num(p.get("nf", "1"), where))
        return "mos", m * (w / nf + 2 * FRAME) * (nf * l + (nf + 1) * SD + 2 * FRAME)
    if "__cap_mim_m3_1" in low:
        w, l = num(p["w"], where), num(p["l"], where)
        mf = int(num(p.get("mf", "1"), where))
        return "passive", m * mf * (w + 2 * MIM_FRAME) * (l + 2 * MIM_FRAME)
    if "__res_xhigh_po" in low or "__res_high_po" in low:
        return "passive", m * RES_PITCH * (num(p["l"], where) + 2 * RES_HEADS)
    cell = re.search(r"\b(sky130_fd_sc_hd__\w+)", low)
    if cell:
        return "cell", cell.group(1)
    raise AreaError(f"{where}: no footprint for '{line.split()[0]}'")


def block(name, cells):
    """{"mos", "passive", "cell": um2, "n": devices} of block `name`, its rp_ children included."""
    path = os.path.join(SPICE, f"{name}.spice")
    if not os.path.isfile(path):
        raise AreaError(f"{path} missing (make netlist)")
    sub = subckts(path)
    if name not in sub:
        raise AreaError(f"{path}: no .subckt {name}")
    a = {"mos": 0.0, "passive": 0.0, "cell": 0.0, "n": 0}
    for line in sub[name]:
        child = line.split()[-1].lower()
        if child.startswith("rp_"):
            for key, v in block(child, cells).items():
                a[key] += v
            continue
        kind, v = footprint(line, f"{name}: {line.split()[0]}")
        if kind == "cell":
            if v not in cells:
                raise AreaError(f"{name}: kit cell {v} not in the kit's LEF")
            v = cells[v]
        a[kind] += v
        a["n"] += 1
    return a


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("area: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        cells = cell_sizes(pdk)
        line = block("rp_dline", cells)
        if line["cell"]:
            raise AreaError("rp_dline holds kit cells: the scale needs devices alone")
        # the drawn line's area over its transistors' footprint, its passives taken out as drawn
        k = (DLINE_DRAWN_UM2 - line["passive"]) / line["mos"]
        print(f"rp_dline: {line['n']} devices, {line['mos']:.0f} um2 of transistor footprint and "
              f"{line['passive']:.0f} of passives, drawn {DLINE_DRAWN_UM2:.0f} um2: scale {k:.2f}")
        total = 0.0
        for name, count in BLOCKS.items():
            a = block(name, cells)
            est = count * (k * a["mos"] + a["passive"] + a["cell"] / STD_UTIL)
            total += est
            print(f"{name} x{count}: {a['n']} devices a copy, transistors {a['mos']:.0f} um2, "
                  f"passives {a['passive']:.0f}, kit cells {a['cell']:.0f}; estimate {est:.0f} um2")
        wires = 8 * SPINE_PITCH_UM * SPINE_LEN_UM
        total += wires
        print(f"spine wires: {wires:.0f} um2 of met3 (8 shielded phases, 600 um)")
        print(f"area_undrawn_um2 = {total:.0f}")
        print(f"area_analog_um2 = {total + DLINE_DRAWN_UM2:.0f}")
    except (AreaError, OSError, KeyError) as exc:
        print(f"area: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

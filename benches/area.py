# ============================================================================
# area.py          Block area estimates from the schematic netlists
# ============================================================================

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")


class AreaError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Footprint rules
# ----------------------------------------------------------------------------
# The rules are deliberately simple. A MOSFET counts its active area alone,
# w (all fingers) by l plus a 0.29 um source and drain strip on each side,
# whatever its finger count. Wells, taps, guard rings, dummies and wiring are
# left to the utilisation. MIM and resistor arrays pack plate to plate and
# take a utilisation of their own.

DIFFUSION_UM       = 2 * 0.29   # source and drain strips beside the gate
ANALOG_UTILISATION  = 0.25      # any block with a kit device of its own
CELL_UTILISATION    = 0.70      # blocks built of kit cells alone, row fill
PASSIVE_UTILISATION = 0.80      # MIM and resistor arrays, plate to plate

MOSFETS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
}
CAPACITORS = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"}
RESISTOR   = re.compile(r"sky130_fd_pr__res_x?high_po(?:_(\d)p(\d+))?$")
CELL       = "sky130_fd_sc_hd__"

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

TOP     = "gs_core"
DRIVERS = "gs_core drivers"
BLOCKS  = ("gs_bias", "gs_dtc_ctl", "gs_pfd", "gs_bbpd", "gs_cp", "gs_lpf",
           "gs_ring", "gs_mmd", "gs_mmdload", "gs_buf")

# figure gs_dtc_core.area_um2 of the DTC core's sign-off run, 86.0 x 130.5 um
DRAWN = {"gs_dtc_core": 11224.0}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclass
class Instance:
    name:   str
    model:  str
    params: dict
    where:  str


def _logical_lines(path):
    lines = []
    with open(path) as file:
        for number, raw in enumerate(file, 1):
            text = raw.split("$")[0].rstrip()
            if text.startswith("+"):
                if not lines:
                    raise AreaError(f"{path}:{number}: continuation with no line before it")
                lines[-1][1] += " " + text[1:]
            elif text.strip() and not text.lstrip().startswith("*"):
                lines.append([f"{path}:{number}", text.strip()])
    return lines


def read_netlist(paths):
    """Instance lists of every subcircuit in the files, by subcircuit name."""
    netlist = {}
    for path in paths:
        current = None
        for where, text in _logical_lines(path):
            tokens = text.split()
            head = tokens[0].lower()
            if head == ".subckt":
                if current is not None or len(tokens) < 2:
                    raise AreaError(f"{where}: unexpected .subckt")
                if tokens[1] in netlist:
                    raise AreaError(f"{where}: {tokens[1]} defined twice")
                current = tokens[1]
                netlist[current] = []
            elif head == ".ends":
                if current is None:
                    raise AreaError(f"{where}: .ends outside a subcircuit")
                current = None
            elif current is None:
                raise AreaError(f"{where}: line outside a subcircuit: {text}")
            elif head[0] == "x":
                netlist[current].append(_instance(where, tokens))
            elif head[0] == "c" and len(tokens) == 4:
                pass   # estimated wire load, no area
            else:
                raise AreaError(f"{where}: unparsed line: {text}")
        if current is not None:
            raise AreaError(f"{path}: {current} has no .ends")
    return netlist


def _instance(where, tokens):
    positional = [token for token in tokens if "=" not in token]
    named = [token for token in tokens if "=" in token]
    if len(positional) < 2 or tokens[len(positional):] != named:
        raise AreaError(f"{where}: garbled instance line")
    params = {}
    for token in named:
        key, _, value = token.partition("=")
        if not key or key.lower() in params:
            raise AreaError(f"{where}: garbled parameter {token}")
        params[key.lower()] = value
    return Instance(tokens[0], positional[-1], params, where)


def _number(instance, key):
    if key not in instance.params:
        raise AreaError(f"{instance.where}: {instance.model} has no {key}")
    try:
        value = float(instance.params[key])
    except ValueError:
        raise AreaError(f"{instance.where}: {key}={instance.params[key]} is not a number in um") from None
    if not (math.isfinite(value) and value > 0):
        raise AreaError(f"{instance.where}: {key}={instance.params[key]} is not a positive size")
    return value


def _multiplier(instance):
    count = 1.0
    for key in ("m", "mult"):
        if key in instance.params:
            value = _number(instance, key)
            if value != round(value):
                raise AreaError(f"{instance.where}: {key}={instance.params[key]} is not a whole count")
            count *= value
    return int(count)


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def read_lef(path=LEF):
    """Cell areas in um2 from the SIZE lines of the kit's LEF."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AreaError(f"kit LEF: {error}") from None
    cells = {}
    for match in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", text, re.M | re.S):
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(2), re.M)
        if size is None:
            raise AreaError(f"kit LEF: {match.group(1)} has no SIZE")
        try:
            width, height = float(size.group(1)), float(size.group(2))
        except ValueError:
            raise AreaError(f"kit LEF: {match.group(1)} has a garbled SIZE") from None
        if not (width > 0 and height > 0):
            raise AreaError(f"kit LEF: {match.group(1)} has a garbled SIZE")
        cells[match.group(1)] = width * height
    if not cells:
        raise AreaError(f"kit LEF {path} holds no cell")
    return cells


# ----------------------------------------------------------------------------
# Footprints and tallies
# ----------------------------------------------------------------------------

@dataclass
class Tally:
    devices: int   = 0
    area:    float = 0.0
    analog:  bool  = False
    passive: float = 0.0
    cells:   dict  = field(default_factory=dict)

    def add(self, other, copies=1):
        self.devices += other.devices * copies
        self.area += other.area * copies
        self.passive += other.passive * copies
        self.analog = self.analog or other.analog

    @property
    def utilisation(self):
        return ANALOG_UTILISATION if self.analog else CELL_UTILISATION

    @property
    def estimate(self):
        return (self.area - self.passive) / self.utilisation + self.passive / PASSIVE_UTILISATION


def footprint(instance, cells):
    """Area in um2 of one kit device or cell line, its multiplier included."""
    model = instance.model
    resistor = RESISTOR.match(model)
    if model in MOSFETS:
        area = _number(instance, "w") * (_number(instance, "l") + DIFFUSION_UM)
    elif model in CAPACITORS:
        area = _number(instance, "w") * _number(instance, "l")
    elif resistor:
        if "w" in instance.params or not resistor.group(1):
            width = _number(instance, "w")
        else:
            width = float(f"{resistor.group(1)}.{resistor.group(2)}")
        area = width * _number(instance, "l")
    elif model.startswith(CELL):
        if model not in cells:
            raise AreaError(f"{instance.where}: {model} is not in the kit LEF")
        area = cells[model]
    else:
        raise AreaError(f"{instance.where}: unknown device {model}")
    return area * _multiplier(instance)


def tally(netlist, name, cells, stops=(), _path=()):
    """Devices and device area of one subcircuit, hierarchy expanded."""
    if name not in netlist:
        raise AreaError(f"no subcircuit {name}")
    if name in _path:
        raise AreaError(f"{name} instances itself")
    total = Tally()
    for instance in netlist[name]:
        if instance.model in stops:
            continue
        if instance.model in netlist:
            if instance.params:
                raise AreaError(f"{instance.where}: parameters on subcircuit {instance.model}")
            total.add(tally(netlist, instance.model, cells, stops, _path + (name,)))
        else:
            area = footprint(instance, cells)
            passive = area if instance.model in CAPACITORS or RESISTOR.match(instance.model) else 0.0
            total.add(Tally(_multiplier(instance), area, not instance.model.startswith(CELL), passive))
    return total


def copies(netlist, top=TOP, blocks=BLOCKS + tuple(DRAWN)):
    """How many times each block is instanced below the top, at any depth."""
    found = dict.fromkeys(blocks, 0)

    def walk(name, path):
        if name in path:
            raise AreaError(f"{name} instances itself")
        for instance in netlist[name]:
            if instance.model in found:
                found[instance.model] += 1
            elif instance.model in netlist:
                walk(instance.model, path + (name,))

    if top not in netlist:
        raise AreaError(f"no subcircuit {top}")
    walk(top, ())
    missing = [name for name, count in found.items() if count == 0]
    if missing:
        raise AreaError(f"{top} instances no {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(netlist, cells):
    """Rows of block, copies, tally; the top's own cells last."""
    counts = copies(netlist)
    rows = [(name, counts[name], tally(netlist, name, cells)) for name in BLOCKS]
    stops = set(BLOCKS) | set(DRAWN)
    rows.append((DRIVERS, 1, tally(netlist, TOP, cells, stops)))
    return rows, counts


def main():
    netlist = read_netlist(sorted(ROOT.glob("spice/*.spice")))
    rows, counts = table(netlist, read_lef())

    print(f"{'block':<22}{'copies':>7}{'devices':>9}{'device um2':>12}{'utilisation':>13}"
          f"{'estimate um2':>14}{'total um2':>11}")
    total = 0.0
    for name, count, block in rows:
        total += block.estimate * count
        print(f"{name:<22}{count:>7}{block.devices:>9}{block.area:>12.1f}{block.utilisation:>13.2f}"
              f"{block.estimate:>14.0f}{block.estimate * count:>11.0f}")
    print(f"{'estimated blocks':<77}{total:>11.0f}")
    for name, area in DRAWN.items():
        total += area * counts[name]
        print(f"{name + ' (drawn)':<22}{counts[name]:>7}{'':>48}{area:>11.0f}")
    print(f"{'total':<77}{total:>11.0f}")
    print(f"\ndevice footprint: MOSFET w x (l + {DIFFUSION_UM:.2f}) um2, MIM and resistor w x l, "
          f"kit cell its LEF size")
    print(f"utilisation as printed for MOSFETs and kit cells, {PASSIVE_UTILISATION:.2f} for MIM and resistor area")
    print("drawn DTC core: figure gs_dtc_core.area_um2 of its sign-off run, from the drawn layout")


if __name__ == "__main__":
    try:
        main()
    except AreaError as error:
        sys.exit(f"area: {error}")

# ------------------------------------------------------------------
# test_powerdown_netlist.py  --  power-down bench against the top level
# ------------------------------------------------------------------
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench/powerdown.sp"
PRODUCT = [ROOT / "spice/burlock.spice", ROOT / "spice/pump.spice", ROOT / "spice/divider.spice"]

BLOCKS = {"ref_gate", "burlock_ctrl", "bias", "pfd", "lock_window", "cp_core", "cp_buffer",
          "loop_filter", "vco", "vco_buffer", "prescaler", "div15"}
MACRO_NETS = {"vdd": "vdd", "vss": "0", "ref": "ref", "enable": "enable", "ibias": "ibias",
              "out": "out", "lock": "lock"}


class NetlistError(Exception):
    pass


def cards(text):
    joined = []
    for line in text.lower().splitlines():
        line = line.strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def instance(card):
    words = [word for word in card.split() if "=" not in word]
    if len(words) < 3:
        raise NetlistError(f"unreadable instance: {card}")
    return words[-1], tuple(words[1:-1])


def subcircuits(text):
    found, name = {}, None
    for card in cards(text):
        words = card.split()
        if words[0] == ".subckt":
            name = words[1]
            found[name] = (tuple(words[2:]), [])
        elif words[0] == ".ends":
            name = None
        elif name and words[0].startswith("x"):
            found[name][1].append(instance(card))
    return found


def flatten(library, name, nets):
    ports, children = library[name]
    if len(ports) != len(nets):
        raise NetlistError(f"{name} has {len(ports)} ports, called with {len(nets)}")
    mapped = dict(zip(ports, nets))
    blocks = []
    for cell, pins in children:
        local = tuple(mapped.get(pin, pin) for pin in pins)
        if cell in BLOCKS:
            blocks.append((cell, local))
        elif cell in library:
            blocks.extend(flatten(library, cell, local))
        else:
            raise NetlistError(f"{name} places {cell}, neither a block nor a subcircuit")
    return blocks


def product_blocks():
    library = {}
    for path in PRODUCT:
        library.update(subcircuits(path.read_text()))
    ports = library["burlock"][0]
    return sorted(flatten(library, "burlock", tuple(MACRO_NETS[port] for port in ports)))


def bench_blocks(text):
    """Top-level blocks of the bench, with each metered supply named back to VDD."""
    meters, blocks, depth, control = {}, [], 0, False
    for card in cards(text):
        words = card.split()
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif control or depth:
            continue
        elif words[0].startswith("v") and words[1] == "vdd" and len(words) == 4 and words[3] == "0":
            meters[words[2]] = words[0]
        elif words[0].startswith("x") and instance(card)[0] in BLOCKS:
            blocks.append(instance(card))

    named, fed = [], {}
    for cell, pins in blocks:
        supplies = [pin for pin in pins if pin in meters]
        if len(supplies) != 1:
            raise NetlistError(f"{cell} has {len(supplies)} metered supplies")
        if supplies[0] in fed:
            raise NetlistError(f"{cell} shares the meter of {fed[supplies[0]]}")
        fed[supplies[0]] = cell
        named.append((cell, tuple("vdd" if pin in meters else pin for pin in pins)))
    return sorted(named)


# ------------------------------------------------------------------
# Bench against the product
# ------------------------------------------------------------------
def test_bench_places_every_block_of_the_top_level():
    product = product_blocks()
    assert sorted(cell for cell, _ in product) == sorted(BLOCKS)
    assert bench_blocks(BENCH.read_text()) == product


# ------------------------------------------------------------------
# Slips the comparison must see
# ------------------------------------------------------------------
def test_swapped_nets_are_seen():
    text = BENCH.read_text().replace("VTUNE EN_VCO IVCO RING", "VTUNE EN_VCO RING IVCO")
    assert text != BENCH.read_text()
    assert bench_blocks(text) != product_blocks()


def test_missing_block_is_seen():
    text = "\n".join(line for line in BENCH.read_text().splitlines() if not line.startswith("xwin"))
    assert len(bench_blocks(text)) == len(product_blocks()) - 1


def test_shared_meter_fails():
    text = BENCH.read_text().replace("VDD_WIN 0", "VDD_PFD 0")
    with pytest.raises(NetlistError, match="shares the meter"):
        bench_blocks(text)


def test_unmetered_block_fails():
    text = BENCH.read_text().replace("VDD_VCO 0 ", "VDD 0 ")
    with pytest.raises(NetlistError, match="0 metered supplies"):
        bench_blocks(text)


def test_garbled_instance_fails():
    with pytest.raises(NetlistError, match="unreadable"):
        instance("xbroken vco")

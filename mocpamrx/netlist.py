# ---------------------------------------------------------------------------
# netlist.py: instances by port name for bench decks
# ---------------------------------------------------------------------------
import re
from functools import lru_cache

from .spice import SPICE, SpiceError

WIRE = "{0.15f*wire_scale*cspread}"


def _norm(port):
    return re.sub(r"[\[\]_<>]", "", port).lower()


@lru_cache(maxsize=None)
def subckt(block):
    """(ports, params) of the block's own subcircuit in spice/<block>.sp."""
    path = SPICE / f"{block}.sp"
    if not path.exists():
        raise SpiceError(f"no subcircuit file spice/{block}.sp")
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" \
                and words[1].lower() == block:
            ports = [w for w in words[2:] if "=" not in w
                     and w.lower() != "params:"]
            params = {}
            for key, value in re.findall(r"(\w+)\s*=\s*(\S+)",
                                         " ".join(words[2:])):
                params[key.lower()] = value
            return tuple(ports), params
    raise SpiceError(f"spice/{block}.sp has no .subckt {block}")


def instance(block, name, nets, params=None):
    """One X line; nets maps port names (bus bits as up4 or up[4]) to nets."""
    ports, known = subckt(block)
    given = {_norm(k): v for k, v in nets.items()}
    missing = [p for p in ports if _norm(p) not in given]
    extra = set(given) - {_norm(p) for p in ports}
    if missing or extra:
        raise SpiceError(f"{name} ({block}): ports missing {missing}, "
                         f"unknown {sorted(extra)}")
    line = f"X{name} " + " ".join(given[_norm(p)] for p in ports) + f" {block}"
    for key, value in (params or {}).items():
        if key.lower() not in known:
            raise SpiceError(f"{block} has no parameter {key}")
        line += f" {key}={value}"
    return line


def code_nets(code, width, high, low):
    """Bit nets of a static register value, LSB first."""
    return [high if (code >> k) & 1 else low for k in range(width)]


def mismatch_params(block):
    """Names of the block's delvtrand parameters, in file order."""
    _, params = subckt(block)
    return [k for k in params if k.startswith("dvt_")]


def wire_loads(nets):
    """Wire load on every net between blocks."""
    return "\n".join(f"Cw_{n} {n} 0 {WIRE}" for n in nets)

"""Temperature coefficients of the kit's res_xhigh_po bodies, read from an expanded ngspice listing.

ngspice turns the body of sky130_fd_pr__res_xhigh_po into a behavioural source
(b.PREFIX.brbody) and drops the coefficients of its model card
(PREFIX:resbody). This reads them back so that a deck can set them on each
body source with alter.

    kit_tc.py bodies LISTING          body sources, one a line
    kit_tc.py values LISTING CELSIUS  tc1 tc2 dtemp scale count

dtemp shifts each source so that its coefficients act about the card's tnom
rather than the circuit's 27 C; scale is the body's resistance at CELSIUS
against its 25 C value.
"""

import re
import sys

CIRCUIT_TNOM = 27.0

MODEL_LINE = re.compile(r"^\s*\d+\s*:\s*\.model\s+(\S+):resbody\s+r\s+(.*)$", re.MULTILINE | re.IGNORECASE)
SOURCE_LINE = re.compile(r"^\s*\d+\s*:\s*(b\.\S+\.brbody)\s", re.MULTILINE | re.IGNORECASE)
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class ListingError(Exception):
    pass


def read_bodies(text):
    """Return {source name: (tc1, tc2, tnom)} for every res_xhigh_po body."""
    sources = {name.lower() for name in SOURCE_LINE.findall(text)}
    bodies = {}
    for prefix, params in MODEL_LINE.findall(text):
        values = {}
        for key in ("tc1", "tc2", "tnom"):
            found = re.search(r"\b" + key + r"\s*=\s*" + NUMBER, params, re.IGNORECASE)
            if not found:
                raise ListingError(f"model {prefix}:resbody has no {key}")
            values[key] = float(found.group(1))
        name = f"b.{prefix}.brbody".lower()
        if name not in sources:
            raise ListingError(f"model {prefix}:resbody has no body source {name}")
        bodies[name] = (values["tc1"], values["tc2"], values["tnom"])
    if not bodies:
        raise ListingError("no res_xhigh_po body in the listing")
    if len(bodies) != len(sources):
        raise ListingError(f"{len(sources)} body sources but {len(bodies)} model cards")
    return bodies


def common_values(bodies, celsius):
    """The one coefficient set shared by every body, with dtemp and the scale at celsius."""
    sets = set(bodies.values())
    if len(sets) != 1:
        raise ListingError(f"{len(sets)} different coefficient sets; expected one per run")
    tc1, tc2, tnom = sets.pop()
    offset = celsius - tnom
    scale = 1 + tc1 * offset + tc2 * offset * offset
    return tc1, tc2, CIRCUIT_TNOM - tnom, scale


def main(argv):
    if len(argv) < 3 or argv[1] not in ("bodies", "values"):
        raise ListingError("usage: kit_tc.py bodies LISTING | values LISTING CELSIUS")
    with open(argv[2]) as listing:
        bodies = read_bodies(listing.read())
    if argv[1] == "bodies":
        print("\n".join(sorted(bodies)))
        return
    if len(argv) != 4:
        raise ListingError("values needs the temperature in C")
    tc1, tc2, dtemp, scale = common_values(bodies, float(argv[3]))
    print(f"{tc1:.6g} {tc2:.6g} {dtemp:.6g} {scale:.6g} {len(bodies)}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ListingError, OSError, ValueError) as error:
        print(f"kit_tc: {error}", file=sys.stderr)
        sys.exit(1)

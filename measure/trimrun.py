"""What the trim bench reads from an ngspice session, and the checks of each conversion."""

import re

BITS = 9

# ngspice's own words for a run that went wrong
FAILURES = re.compile(r"(?mi)^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted"
                      r"|transient op started")

# Steps of the operating-point search; dynamic gmin stepping may fail and true gmin or source
# stepping then finish the search, so only a search that ends on a failure is one
STEPPING = re.compile(r"(?mi)^.*?\b(gmin stepping|source stepping) (failed|completed)")


class TrimError(RuntimeError):
    """A conversion whose result cannot be used."""


class LatchError(TrimError):
    """A conversion in which VZ or a latched trim bit took its other state."""


def check_printed(command, printed):
    """Raise on an ngspice error, a transient operating point, or a stepping search that ended failed."""
    found = FAILURES.search(printed)
    if found:
        raise TrimError(f"ngspice reported '{found[0].strip()}' on '{command}'")
    steps = STEPPING.findall(printed)
    if steps and steps[-1][1].lower() == "failed":
        raise TrimError(f"the operating point search ended with {steps[-1][0]} failed on '{command}'")


def value(name, printed):
    """The number printed for name by 'print name'."""
    found = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", printed)
    if not found:
        raise TrimError(f"no value of {name}: {printed.strip()[:200]}")
    try:
        number = float(found[1])
    except ValueError:
        raise TrimError(f"{name} = {found[1]} is not a number") from None
    if number != number:
        raise TrimError(f"{name} is not a number")
    return number


def measures(read_at, last_sample, lat_close):
    """The .meas commands of one conversion, and the names that check_conversion reads."""
    commands = [f"meas tran vout find v(out) at={read_at:.6e}", "meas tran vhold max v(xdut.hold)",
                f"meas tran vz_early max v(xdut.vz) from=0 to={last_sample:.6e}", "meas tran rotation pp v(xdut.ra1)"]
    for bit in range(BITS):
        for kind in ("min", "max"):
            commands.append(f"meas tran b{bit}_{kind} {kind} v(xdut.b{bit}) from={lat_close:.6e} to={read_at:.6e}")
    names = ["vout", "vhold", "vz_early", "rotation"] + [f"b{bit}_{kind}" for bit in range(BITS) for kind in ("min", "max")]
    return commands, names


def check_conversion(values, vdd, code, rotating, label):
    """Raise unless the hold closed, VZ stayed low through the samples, the rotation ran or stood
    as asked, and every latched bit held the code from LAT's close to the read."""
    half = vdd / 2
    if values["vhold"] < half:
        raise TrimError(f"the hold never closed ({label})")
    # A VZ latch that flips in a sampling period costs Cs*VCM of charge, about 2.5% of OUT
    if values["vz_early"] > half:
        raise LatchError(f"VZ rose before the REF step ({label})")
    if (values["rotation"] > half) != rotating:
        raise TrimError(f"the rotation {'stood still' if rotating else 'ran'} ({label})")
    for bit in range(BITS):
        low, high = values[f"b{bit}_min"], values[f"b{bit}_max"]
        if code >> bit & 1:
            if low < half:
                raise LatchError(f"B{bit} fell to {low:.3g} V with code {code} latched ({label})")
        elif high > half:
            raise LatchError(f"B{bit} rose to {high:.3g} V with code {code} latched ({label})")
    return values["vout"]

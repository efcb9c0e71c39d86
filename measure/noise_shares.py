# =============================================================================
# noise_shares.py   integrated output noise of each device, from ngspice
# =============================================================================
"""Read the integrated noise of every generator, as ngspice prints the noise2
plot of a .noise run with a summary, and sum it by device.

Each line reads 'onoise_total_NAME = VALUE' with VALUE in volts rms, one line
for a device and one for each of its generators (NAME_GENERATOR). The
generators of one device are summed in power. For a device of an OSDI model
(the kit's PSP transistors and r3_cmc resistors) the device line is no sum of
its generators, so a device line is read only where no generator line
follows it.
"""

import math
import re
from collections import defaultdict


class SharesError(Exception):
    """Noise output that cannot be read or does not add up."""


LINE = re.compile(r"^\s*onoise_total(?:_(?P<name>\S.*?))?\s*=\s*(?P<value>\S+)\s*$")
TYPE_PREFIX = re.compile(r"^[a-z]\.")
TOLERANCE = 0.01


def _read_lines(text):
    total, values = None, {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.lstrip().startswith("onoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise SharesError(f"line {number} is not 'onoise_total... = value': {line.strip()}")
        try:
            value = float(match["value"])
        except ValueError:
            raise SharesError(f"line {number}: '{match['value']}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise SharesError(f"line {number}: noise {value} is not a finite voltage")
        name = match["name"]
        if name is None:
            if total is not None:
                raise SharesError(f"line {number}: a second onoise_total")
            total = value
        else:
            values.setdefault(name, []).append(value)
    if total is None:
        raise SharesError("no onoise_total line")
    if not values:
        raise SharesError("no device lines, so the run printed no summary")
    return total, values


def _device_of(name, names):
    """The device whose generator this line is, or None for a device line."""
    leaf = name.rsplit(".", 1)[-1]
    head = name[:len(name) - len(leaf)]
    cuts = [index for index, char in enumerate(leaf) if char == "_"]
    for cut in reversed(cuts):
        if head + leaf[:cut] in names:
            return head + leaf[:cut]
    return None


def parse(text):
    """Total in V rms and the power of each device in V^2, from printed noise2 lines.

    A device is named by its path without the element-type prefix (n. for an
    OSDI model, q. for a bipolar, r. for a resistor).
    """
    total, values = _read_lines(text)
    names = set(values)
    generators = {}
    for name, readings in values.items():
        device = _device_of(name, names)
        if device is not None:
            generators.setdefault(device, 0.0)
            generators[device] += sum(value * value for value in readings)
    devices = defaultdict(float)
    for name in names:
        if _device_of(name, names) is not None:
            continue
        power = generators.get(name)
        if power is None:
            power = sum(value * value for value in values[name])
        devices[TYPE_PREFIX.sub("", name)] += power
    summed = math.sqrt(sum(devices.values()))
    if total > 0 and abs(summed / total - 1) > TOLERANCE:
        raise SharesError(f"the devices add up to {summed:.4g} V, not the total {total:.4g} V")
    return total, dict(devices)


def by_block(devices, depth):
    """Power summed over devices that share the first depth parts of their path."""
    blocks = defaultdict(float)
    for device, power in devices.items():
        blocks[".".join(device.split(".")[:depth])] += power
    return dict(blocks)


def shares(devices):
    """Percent of the summed power, largest first."""
    whole = sum(devices.values())
    if whole <= 0:
        raise SharesError("the generators carry no noise")
    return sorted(((name, 100.0 * power / whole) for name, power in devices.items()),
                  key=lambda item: -item[1])

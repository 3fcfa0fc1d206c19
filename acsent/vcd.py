import numpy as np

from acsent.errors import AcsentError

FEMTO = 1e-15
# identifier codes are strings of the printable characters from ! to ~
FIRST_CODE, CODE_COUNT = 33, 94


def identifier(number):
    code = ""
    while True:
        number, digit = divmod(number, CODE_COUNT)
        code += chr(FIRST_CODE + digit)
        if number == 0:
            return code
        number -= 1


def crossings(time, values, level, start, stop):
    """The logic value of a waveform at start and every change of it within (start, stop], each as (time, value).

    A change is a crossing of level, linearly interpolated, so a glitch that crosses it gives two changes and one
    that stays on its side gives none.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise AcsentError("a waveform too short to read its changes")
    if not time[0] <= start < stop <= time[-1]:
        raise AcsentError(f"the window {start:.4e} to {stop:.4e} s is not inside the waveform")
    initial = int(np.interp(start, time, values) > level)
    above = values > level
    changes = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        moment = time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (
            values[index + 1] - values[index])
        if start < moment <= stop:
            changes.append((float(moment), int(above[index + 1])))
    value = initial
    for _, after in changes:
        if after == value:
            raise AcsentError("a waveform changes twice to the same value")
        value = after
    return initial, changes


def vcd_text(top, ports, instances, initial, changes, stop, comment=""):
    """A VCD of a flat netlist in the hierarchy that OpenSTA's read_vcd -scope TOP reads: the ports in the top scope
    and every instance a scope of its own holding its pins, each pin sharing its net's identifier code.

    instances is a list of (name, {pin: net}), initial the value of every net at the start, changes the (time in s
    from the start, value) of every net that changes, and stop the end of the dump in s. Times are in fs.
    """
    nets = list(dict.fromkeys([*ports, *(net for _, pins in instances for net in pins.values())]))
    missing = [net for net in nets if net not in initial]
    if missing:
        raise AcsentError(f"no starting value of the net {missing[0]}")
    unknown = sorted(set(changes) - set(nets))
    if unknown:
        raise AcsentError(f"changes of {unknown[0]}, which is not a net of {top}")
    code = {net: identifier(number) for number, net in enumerate(nets)}
    ticks = round(stop / FEMTO)
    lines = ([f"$comment {comment} $end"] if comment else []) + [
        "$version acsent $end", "$timescale 1fs $end", f"$scope module {top} $end"]
    lines += [f"$var wire 1 {code[port]} {port} $end" for port in ports]
    for name, pins in instances:
        lines.append(f"$scope module {name} $end")
        lines += [f"$var wire 1 {code[net]} {pin} $end" for pin, net in pins.items()]
        lines.append("$upscope $end")
    lines += ["$upscope $end", "$enddefinitions $end", "#0", "$dumpvars"]
    lines += [f"{initial[net]}{code[net]}" for net in nets]
    lines.append("$end")

    events = {}
    for net, found in changes.items():
        for moment, value in found:
            tick = round(moment / FEMTO)
            if not 0 < tick <= ticks:
                raise AcsentError(f"a change of {net} at {moment:.4e} s is outside the dump")
            events.setdefault(tick, []).append(f"{value}{code[net]}")
    for tick in sorted(events):
        lines += [f"#{tick}", *events[tick]]
    # read_vcd takes the last time stamp as the end of the activity window
    if ticks not in events:
        lines.append(f"#{ticks}")
    return "\n".join(lines) + "\n"


def toggle_counts(text):
    """Value changes of each identifier code after the dump of starting values, from a VCD text."""
    counts, value, started = {}, {}, False
    for word in text.split():
        if word == "$dumpvars":
            started = True
        elif started and word[0] in "01xXzZ":
            code = word[1:]
            if code in value and value[code] != word[0]:
                counts[code] = counts.get(code, 0) + 1
            counts.setdefault(code, 0)
            value[code] = word[0]
    return counts

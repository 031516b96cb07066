from cabix.measure.common import MeasureError, scalar


def check_nodes(values, ranges):
    """Raise MeasureError naming every node of ranges that is missing from values or outside its range (volts)."""
    if not ranges:
        raise MeasureError("the node table is empty, so nothing would be checked")
    found = {str(name).lower(): value for name, value in values.items()}
    problems = []
    for name, bounds in ranges.items():
        try:
            low, high = (scalar(f"the lower bound of {name}", bounds[0]), scalar(f"the upper bound of {name}", bounds[1]))
        except (TypeError, IndexError, KeyError):
            raise MeasureError(f"the range of {name} is not a pair of numbers: {bounds!r}") from None
        if low > high:
            raise MeasureError(f"the range of {name} runs from {low:g} down to {high:g} V")
        if name.lower() not in found:
            problems.append(f"{name} is missing")
            continue
        try:
            value = scalar(name, found[name.lower()])
        except MeasureError as error:
            problems.append(str(error))
            continue
        if not low <= value <= high:
            problems.append(f"{name} is {value:.4g} V, outside {low:g} to {high:g} V")
    if problems:
        raise MeasureError("; ".join(problems))


def pair_margin(source, output, vdsat):
    """VS - VOC - VDSsat of a PMOS pair device in volts: its VDS beyond the saturation edge."""
    source = scalar("VS1", source)
    output = scalar("VOC1", output)
    vdsat = scalar("VDSsat", vdsat)
    return source - output - abs(vdsat)

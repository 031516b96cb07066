from cabix.primitive.row import build_row


def Transistors(dev, w, l, letters, source, drains, gates, body, taps=True, name=None):
    """Our own transistors in one finger row, without a matching marker.

    Each letter is one finger; drains and gates map letters to nets, and every
    finger shares the source net. A series pair is two letters whose shared
    node is the source and whose drains are the ends.
    """
    nets = []
    for net in [source, *drains.values(), *gates.values(), body]:
        if net not in nets:
            nets.append(net)
    return build_row(name or f"transistors_{dev}_{letters.lower()}", "Transistors", dev, w, l, letters,
                     source=source, drains=drains, gates=gates, body=body, dummies=0, taps=taps, ring="none",
                     ports=nets, marker=False)

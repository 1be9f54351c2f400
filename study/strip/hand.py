# Hand calculation of an end-fed strip

import math


def squares(length, width):
    return length / width


def strip_resistance(sheet, length, width):
    return sheet * squares(length, width)


def contact_row(sheet, width, contact, count, span):
    """Resistance of a contacted span seen from its inner edge, taken as a line of strip and contacts."""
    if contact == 0:
        return 0.0
    if sheet == 0:
        return contact / count
    along = sheet / width
    across = count / contact / span
    return math.sqrt(along / across) / math.tanh(span * math.sqrt(along * across))


def far_end_drop(current, sheet, width, contact, geometry):
    """Drop from the far end of a strip to its metal, for a channel current spread evenly along the width."""
    beyond = geometry.width - geometry.contacted
    count = geometry.contacts(geometry.contacted)
    fed = current * beyond / geometry.width
    # The current that enters the strip beyond the contacts sees half the strip there, the end-fed factor
    strip = fed * strip_resistance(sheet, beyond, width) / 2
    row = fed * contact_row(sheet, width, contact, count, geometry.contacted)
    inside = (current - fed) * contact / count
    return strip + row + inside


def mean_rise(current, sheet, width, contact, geometry):
    """Strip potential above its metal, averaged over the width. Divided by the current, it is the series
    resistance that a lumped device needs to lose the same current."""
    beyond = geometry.width - geometry.contacted
    count = geometry.contacts(geometry.contacted)
    fed = current * beyond / geometry.width
    edge = fed * contact_row(sheet, width, contact, count, geometry.contacted) + (current - fed) * contact / count
    # Beyond the contacts the rise above the row's edge averages a third of the strip's drop for the full current
    spread = current / geometry.width * sheet / width * beyond ** 2 / 3
    row = current * contact / count
    return (beyond * (edge + spread) + geometry.contacted * row) / geometry.width

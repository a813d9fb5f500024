# ------------------------------------------------------------------------------
# subbands.py    bank codes' sub-bands, their overlaps and the band's cover
# ------------------------------------------------------------------------------
import math


class BandError(ValueError):
    pass


def _band(code, ends):
    if not isinstance(ends, (list, tuple)) or len(ends) != 2:
        raise BandError(f"code {code}: sub-band {ends!r} is not a pair of frequencies")
    low, high = ends
    for value in ends:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise BandError(f"code {code}: sub-band {ends!r} holds {value!r}")
    return (min(low, high), max(low, high))


def sub_bands(found):
    """{code: (low, high)} from {code: (f at VCTRL 0.2, f at VCTRL 1.0)}, in
    GHz; a code whose frequency falls with VCTRL keeps its two ends."""
    if not isinstance(found, dict) or not found:
        raise BandError("no sub-bands")
    return {code: _band(code, ends) for code, ends in found.items()}


def cover(found, centre_ghz):
    """Ends of the merged sub-bands that hold centre_ghz; both are centre_ghz
    where no sub-band holds it."""
    bands = sorted(sub_bands(found).values())
    merged = []
    for low, high in bands:
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    for low, high in merged:
        if low <= centre_ghz <= high:
            return low, high
    return centre_ghz, centre_ghz


def overlaps(found):
    """Overlap in MHz of each pair of codes next to each other in frequency,
    from the lowest pair up; negative where a gap lies between them."""
    bands = sorted(sub_bands(found).items(), key=lambda item: item[1][0])
    return [{"codes": (first, second), "overlap_mhz": (low_band[1] - high_band[0]) * 1e3}
            for (first, low_band), (second, high_band) in zip(bands, bands[1:])]


def margins(found, low_ghz, high_ghz):
    """The band's margins at its two ends, in MHz, positive where covered."""
    centre = (low_ghz + high_ghz) / 2
    low, high = cover(found, centre)
    return {"cover_low_ghz": low, "cover_high_ghz": high,
            "low_margin_mhz": (low_ghz - low) * 1e3, "high_margin_mhz": (high - high_ghz) * 1e3}

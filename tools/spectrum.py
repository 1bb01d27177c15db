#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spectrum.py  In-band SNDR of a bitstream, Hann periodogram
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bitstream import BadRecord, bits_of, parser  # noqa: E402

CLOCK_HZ   = 64e6
BAND_HZ    = 500e3
RECORD     = 2048
DC_BINS    = 2          # Hann main lobe of the DC term
TONE_SPAN  = 1          # bins each side of a coherent tone under Hann


def periodogram(signal):
    """One-sided power per bin, Hann window, scaled so that a full-scale sine bin sum is 0.5."""
    signal = numpy.asarray(signal, dtype=float)
    window = numpy.hanning(len(signal) + 1)[:-1]
    spectrum = numpy.fft.rfft(signal * window)
    power = numpy.abs(spectrum) ** 2 / (numpy.sum(window ** 2) * len(signal))
    power[1:] *= 2
    return power


def sndr(signal, clock_hz=CLOCK_HZ, band_hz=BAND_HZ, span=TONE_SPAN, tone=None):
    """(SNDR in dB, signal power in dBFS, tone bin) of the largest tone in the band, or of the
    tone at the given bin, as a tone at a low level must be named."""
    power = periodogram(signal)
    edge = int(len(signal) * band_hz / clock_hz)
    if edge < DC_BINS + 2 * span + 2:
        raise BadRecord(f"{len(signal)} samples leave only {edge} bins in the band")
    band = power[:edge + 1]
    if tone is None:
        tone = DC_BINS + int(numpy.argmax(band[DC_BINS:]))
    elif not DC_BINS <= tone <= edge:
        raise BadRecord(f"bin {tone} is outside the band")
    if tone - span < DC_BINS:
        raise BadRecord(f"the tone at bin {tone} is inside the DC term")
    keep = numpy.ones(edge + 1, dtype=bool)
    keep[:DC_BINS] = False
    keep[max(0, tone - span):tone + span + 1] = False

    # The noise in the bins taken by DC and the tone is taken as the mean of the rest.
    signal_power = band[max(0, tone - span):tone + span + 1].sum()
    noise_power = band[keep].mean() * (edge + 1 - DC_BINS)
    if noise_power <= 0:
        raise BadRecord("the band holds no noise at all, so the record cannot be a modulator's")
    return 10 * math.log10(signal_power / noise_power), 10 * math.log10(signal_power / 0.5), tone


def main():
    arguments = parser(RECORD, "In-band SNDR of the sampled bitstream").parse_args()
    try:
        ratio, level, tone = sndr(bits_of(arguments))
    except (BadRecord, ValueError) as error:
        print(f"error: spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {ratio:.2f}")
    print(f"signal_dbfs = {level:.2f}")
    print(f"tone_bin = {tone}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

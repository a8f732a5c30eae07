#!/usr/bin/env python3
"""Converter spectrum figures"""

import argparse
import math
import sys
from pathlib import Path

import numpy

BITS = 10


class SpectrumError(ValueError):
    """The code record is missing, short, garbled or out of range."""


def read_codes(path, samples):
    """Whole codes, one a line, exactly `samples` of them."""
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise SpectrumError(f"cannot read the codes: {error}") from None
    codes = []
    for number, text in enumerate(lines, 1):
        if not text.isdigit():
            raise SpectrumError(f"line {number} of {path} is {text!r}, not a code")
        code = int(text)
        if code >= 2 ** BITS:
            raise SpectrumError(f"line {number} of {path} holds {code}, beyond {BITS} bits")
        codes.append(code)
    if len(codes) != samples:
        raise SpectrumError(f"{path} holds {len(codes)} codes, not {samples}")
    return codes


def power_spectrum(codes):
    """One-sided power of each bin, DC removed, rectangular window for a coherent record."""
    record = numpy.asarray(codes, dtype=float)
    power = numpy.abs(numpy.fft.rfft(record - record.mean())) ** 2
    power[0] = 0.0
    return power


def figures(codes, signal_bin):
    """SNDR, SFDR and ENOB of a coherent sine in `signal_bin`."""
    power = power_spectrum(codes)
    if not 0 < signal_bin < len(power) - 1:
        raise SpectrumError(f"bin {signal_bin} is outside the spectrum of {len(codes)} samples")
    signal = power[signal_bin]
    rest = numpy.delete(power, signal_bin)
    noise_distortion = rest.sum()
    if signal <= 0.0 or noise_distortion <= 0.0:
        raise SpectrumError("the record holds no signal or no error, so no SNDR can be read")
    sndr = 10.0 * math.log10(signal / noise_distortion)
    return {"sndr_db": sndr,
            "sfdr_db": 10.0 * math.log10(signal / rest.max()),
            "enob": (sndr - 1.76) / 6.02}


def ideal_codes(samples, signal_bin, amplitude_dbfs, phase=0.3):
    """An ideal 10-bit quantizer of a full-scale-relative sine, for known-answer tests."""
    index = numpy.arange(samples)
    amplitude = 2 ** (BITS - 1) * 10 ** (amplitude_dbfs / 20)
    wave = 2 ** (BITS - 1) + amplitude * numpy.sin(2 * math.pi * signal_bin * index / samples + phase)
    return numpy.clip(numpy.floor(wave), 0, 2 ** BITS - 1).astype(int).tolist()


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="codes, one a line")
    parser.add_argument("--bin", type=int, required=True, help="the sine's bin")
    parser.add_argument("--samples", type=int, required=True)
    options = parser.parse_args(arguments)
    try:
        found = figures(read_codes(options.codes, options.samples), options.bin)
    except SpectrumError as error:
        print(f"spectrum: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

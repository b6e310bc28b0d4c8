#!/usr/bin/env python3
# In-band SNDR of a one-bit record
import numpy as np

DC_BINS = 3
TONE_BINS = 2


def band_spectrum(record):
    """Return the Hann-windowed power spectrum of a record, one-sided, in its own units squared."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 64:
        raise ValueError("the record must be one-dimensional with at least 64 samples")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not finite")
    window = np.hanning(len(record))
    spectrum = np.fft.rfft((record - record.mean()) * window)
    return np.abs(spectrum) ** 2 / np.sum(window ** 2) / len(record)


def band_powers(record, clock_hz, band_hz, tone_bin=None):
    """Return (tone power, noise and distortion power, tone bin) of a record, over 0 to band_hz.

    The tone takes its bin and two either side, and the lowest three bins are left out as DC. Every
    other bin up to the band edge counts as noise and distortion.
    """
    power = band_spectrum(record)
    count = len(record)
    edge = int(np.floor(band_hz * count / clock_hz))
    if edge <= DC_BINS + 2 * TONE_BINS + 1 or edge >= len(power):
        raise ValueError(f"the band edge falls at bin {edge}, outside the record's spectrum")
    if tone_bin is None:
        tone_bin = DC_BINS + int(np.argmax(power[DC_BINS:edge + 1]))
    if tone_bin - TONE_BINS < DC_BINS or tone_bin + TONE_BINS > edge:
        raise ValueError(f"the tone at bin {tone_bin} is not inside the band")
    tone = slice(tone_bin - TONE_BINS, tone_bin + TONE_BINS + 1)
    signal = power[tone].sum()
    noise = power[DC_BINS:edge + 1].sum() - signal
    if signal <= 0 or noise <= 0:
        raise ValueError("the record has no tone or no noise in the band")
    return signal, noise, tone_bin


def sndr_db(record, clock_hz, band_hz, tone_bin=None):
    """Return (SNDR in dB, tone bin) of a record sampled at clock_hz, over 0 to band_hz."""
    signal, noise, tone_bin = band_powers(record, clock_hz, band_hz, tone_bin)
    return 10 * np.log10(signal / noise), tone_bin


def averaged_sndr_db(records, clock_hz, band_hz, tone_bins):
    """Return the SNDR in dB of the tone and noise powers averaged over several records, one tone bin each."""
    if len(records) == 0 or len(records) != len(tone_bins):
        raise ValueError("give one tone bin for each record, and at least one record")
    powers = [band_powers(record, clock_hz, band_hz, tone_bin)[:2] for record, tone_bin in zip(records, tone_bins)]
    signal = np.mean([power[0] for power in powers])
    noise = np.mean([power[1] for power in powers])
    return 10 * np.log10(signal / noise)


def read_bits(path):
    """Return a record of +1 and -1 from a file of 0 and 1, one a line or separated by spaces."""
    with open(path) as handle:
        words = handle.read().split()
    if not words:
        raise ValueError(f"{path} holds no bits")
    bits = []
    for word in words:
        if word not in ("0", "1"):
            raise ValueError(f"{path} holds '{word}', which is not a bit")
        bits.append(1.0 if word == "1" else -1.0)
    return np.array(bits)

import math
from pathlib import Path

import numpy as np
import pytest

from preamp import measure, packet
from preamp.measure import MeasureError

CASES = Path(__file__).parent / "cases"
STEP = 0.5e-6
AMPLITUDE = 1e-3


def noise_for(snr_db, amplitude=AMPLITUDE, step=STEP):
    """Per-sample sigma of white noise whose power from 175 to 225 kHz sits snr_db below the carrier."""
    share = 2 * (packet.BAND[1] - packet.BAND[0]) * step
    return math.sqrt(amplitude ** 2 / 2 / 10 ** (snr_db / 10) / share)


def record(sent, amplitude=AMPLITUDE, noise=None, seed=3):
    time = np.arange(0, packet.bit_start(len(sent)) + packet.TAIL, STEP)
    corners = np.array(packet.envelope_points(sent))
    gate = np.interp(time, corners[:, 0], corners[:, 1])
    signal = amplitude * gate * np.sin(2 * math.pi * packet.CARRIER * time)
    if noise is not None:
        signal = signal + np.random.default_rng(seed).normal(0, noise, len(time))
    return time, signal


def density_at(samples, step, low, high, segment=2 ** 14):
    count = len(samples) // segment
    window = np.hanning(segment)
    frames = samples[:count * segment].reshape(count, segment) * window
    power = np.mean(np.abs(np.fft.rfft(frames, axis=1)) ** 2, axis=0) * 2 * step / np.sum(window ** 2)
    frequency = np.fft.rfftfreq(segment, step)
    return math.sqrt(np.mean(power[(frequency >= low) & (frequency <= high)]))


def held_noise(sigma, hold=4, count=2 ** 18, seed=5):
    return np.repeat(np.random.default_rng(seed).normal(0, sigma, count), hold), packet.SAMPLE_TIME / hold


# pattern and stimulus

def test_pattern_is_fixed_and_mixed():
    first, second = packet.pattern(), packet.pattern()
    assert len(first) == 128 and np.array_equal(first, second)
    assert 40 < first.sum() < 88


@pytest.mark.parametrize("sent", [[1, 0, 1, 1, 0, 0, 1], [0, 1, 1, 0, 1, 0, 0]])
def test_envelope_follows_the_bits(sent):
    corners = np.array(packet.envelope_points(sent))
    assert np.all(np.diff(corners[:, 0]) > 0)
    centres = [packet.bit_start(index + 0.5) for index in range(len(sent))]
    assert list(np.interp(centres, corners[:, 0], corners[:, 1])) == sent
    rising = [at for (at, level), (_, after) in zip(corners[:-1], corners[1:]) if level == 0 and after == 1]
    assert rising[0] == pytest.approx(packet.bit_start(sent.index(1)))


# noise sizing

def test_held_samples_show_the_density():
    density = 19.5e-9
    samples, step = held_noise(packet.noise_sigma(density))
    found = density_at(samples, step, *packet.BAND)
    assert found == pytest.approx(density, rel=0.03)


def test_a_doubled_sigma_is_caught():
    density = 19.5e-9
    samples, step = held_noise(2 * packet.noise_sigma(density))
    assert density_at(samples, step, *packet.BAND) / density == pytest.approx(2.0, rel=0.03)


def test_droop_correction_is_that_of_a_hold():
    density = 19.5e-9
    plain = density / math.sqrt(2 * packet.SAMPLE_TIME)
    assert 20 * math.log10(packet.noise_sigma(density) / plain) == pytest.approx(0.143, abs=0.002)
    assert packet.noise_sigma(density) * 1e6 == pytest.approx(19.82, abs=0.01)


@pytest.mark.parametrize("density, sample_time", [(0.0, 0.5e-6), (-1e-9, 0.5e-6), (19.5e-9, 0.0)])
def test_no_source_for_a_bad_density(density, sample_time):
    with pytest.raises(MeasureError):
        packet.noise_sigma(density, sample_time)


# decisions

@pytest.mark.parametrize("snr_db", [9.0, 15.0, 21.0])
def test_known_packet_gives_its_snr_and_no_errors(snr_db):
    sent = packet.pattern(32)
    result = packet.decide(*record(sent, noise=noise_for(snr_db)), sent)
    assert result["errors"] == 0
    assert np.array_equal(result["decided"], sent)
    assert result["snr_db"] == pytest.approx(snr_db, abs=1.0)


def test_threshold_lies_between_the_levels():
    sent = packet.pattern(32)
    result = packet.decide(*record(sent, noise=noise_for(15.0)), sent)
    ones, zeros = result["samples"][sent == 1], result["samples"][sent == 0]
    assert zeros.max() < result["threshold"] < ones.min()
    assert ones.mean() == pytest.approx(AMPLITUDE, rel=0.05)


@pytest.mark.parametrize("invert", [False, True])
def test_either_order_of_levels_decides_alike(invert):
    sent = packet.pattern(32)
    sent = 1 - sent if invert else sent
    result = packet.decide(*record(sent, noise=noise_for(15.0)), sent)
    assert result["errors"] == 0


@pytest.mark.parametrize("level", [0, 1])
def test_a_flipped_bit_is_counted(level):
    sent = packet.pattern(32)
    index = int(np.nonzero(sent == level)[0][3])
    received = sent.copy()
    received[index] = 1 - level
    result = packet.decide(*record(received, noise=noise_for(15.0)), sent)
    assert result["errors"] == 1
    assert result["decided"][index] == 1 - level


def test_envelope_is_decimated_in_time_order():
    sent = packet.pattern(16)
    result = packet.decide(*record(sent), sent)
    assert np.all(np.diff(result["envelope_time"]) > 0)
    assert np.diff(result["envelope_time"])[0] == pytest.approx(packet.ENVELOPE_STEP)
    middle = np.searchsorted(result["envelope_time"], packet.bit_start(int(np.argmax(sent)) + 0.5))
    assert result["envelope"][middle] == pytest.approx(AMPLITUDE, rel=0.02)


def test_a_short_record_is_refused():
    sent = packet.pattern(32)
    time, signal = record(sent[:30], noise=noise_for(15.0))
    with pytest.raises(MeasureError, match="not the packet"):
        packet.decide(time, signal, sent)


def test_a_record_without_carrier_is_refused():
    sent = packet.pattern(16)
    time, signal = record(sent, amplitude=0.0)
    with pytest.raises(MeasureError):
        packet.decide(time, signal, sent)


# records

def test_missing_record_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        packet.read_record(tmp_path / "packet.txt")


def test_truncated_record_is_refused():
    with pytest.raises(MeasureError, match="packet_truncated.txt"):
        packet.read_record(CASES / "packet_truncated.txt")


def test_uneven_record_is_refused(tmp_path):
    path = tmp_path / "packet.txt"
    packet.write_columns(path, {"time": [0.0, 1e-6, 1.5e-6, 2.5e-6], "vout": [0.0] * 4, "vin": [0.0] * 4})
    with pytest.raises(MeasureError, match="uniform time grid"):
        packet.read_record(path)


def test_tables_read_back(tmp_path):
    path = tmp_path / "packet_bits.txt"
    packet.write_columns(path, {"bit": [0, 1], "sent": [1, 0], "decided": [1, 1], "sample": [2.5e-4, 1e-5],
                                "threshold": [1.2e-4, 1.2e-4]})
    table = measure.read_table(path, ["bit", "sent", "decided", "sample", "threshold"])
    assert list(table["decided"]) == [1, 1] and table["sample"][0] == 2.5e-4


def test_an_unseeded_header_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option method=gear reltol=1e-4\n.temp 27\n")
    with pytest.raises(MeasureError, match="no seed"):
        packet.seeded(header)
    header.write_text(".option seed=1 method=gear reltol=1e-4\n.temp 27\n")
    assert "seed=1" in packet.seeded(header)

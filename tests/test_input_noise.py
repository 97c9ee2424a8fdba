import math

import numpy as np
import pytest

from preamp import input_noise
from preamp.measure import MeasureError
from test_chain import write_op
from test_measure import band_pass, write_table

# the points of 'dec 40 1k 20meg', and the slightly different ones that a noise sweep takes
FREQUENCY = 1e3 * 10 ** (np.arange(173) / 40)
FREQUENCY[-1] = 20e6
NOISE_FREQUENCY = 1e3 * 10 ** (np.arange(173) / 40 * (1 - 1e-5))

PREAMP_GAIN = 10.0
VGA_GAIN = 60.0
PREAMP_DENSITY = 20e-9
RECEIVER_DENSITY = 30e-9


def write_run(folder, detector_spectrum=None):
    write_op(folder)
    vin = np.full(len(FREQUENCY), 0.8 + 0.1j)
    vout = vin * band_pass(FREQUENCY, gain=PREAMP_GAIN)
    vdet = vout * band_pass(FREQUENCY, gain=VGA_GAIN, low=1e3, high=2e6)
    vgate = vdet * band_pass(FREQUENCY, gain=0.5, low=40e3, high=50e6)
    columns = {"frequency": FREQUENCY}
    for name, values in (("vin", vin), ("vout", vout), ("vdet", vdet), ("vgate", vgate)):
        columns.update({f"re_{name}": values.real, f"im_{name}": values.imag})
    write_table(folder / "transfer.txt", columns)

    # input-referred densities that are flat, seen through each transfer
    spectra = {"noise_preamp.txt": PREAMP_DENSITY * np.abs(vout / vin),
               "noise_detector.txt": RECEIVER_DENSITY * np.abs(vdet / vin),
               "noise_gates.txt": RECEIVER_DENSITY * np.abs(vgate / vin)}
    if detector_spectrum is not None:
        spectra["noise_detector.txt"] = detector_spectrum
    for name, spectrum in spectra.items():
        write_table(folder / name, {"frequency": NOISE_FREQUENCY, "onoise_spectrum": spectrum})


def run(folder, capsys):
    code = input_noise.main(["noise", str(folder)])
    captured = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines()}
    return code, figures, captured.err


def test_noise_is_referred_to_the_pins_in_the_band(tmp_path, capsys):
    write_run(tmp_path)
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["receiver_noise_uv"] == pytest.approx(RECEIVER_DENSITY * math.sqrt(50e3) * 1e6, rel=2e-3)
    assert figures["preamp_noise_uv"] == pytest.approx(PREAMP_DENSITY * math.sqrt(50e3) * 1e6, rel=2e-3)
    assert figures["vga_added_db"] == pytest.approx(20 * math.log10(1.5), abs=0.02)
    assert figures["reset_v"] == 0.0


def test_detector_noise_is_split_into_bands(tmp_path, capsys):
    write_run(tmp_path, detector_spectrum=np.full(len(FREQUENCY), 1e-6))
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["detector_low_mv"] == pytest.approx(1e-3 * math.sqrt(39e3), rel=1e-3)
    assert figures["detector_mid_mv"] == pytest.approx(1e-3 * math.sqrt(960e3), rel=1e-3)
    assert figures["detector_high_mv"] == pytest.approx(1e-3 * math.sqrt(19e6), rel=1e-3)
    assert figures["detector_noise_mv"] == pytest.approx(1e-3 * math.sqrt(20e6 - 1e3), rel=1e-3)


@pytest.mark.parametrize("name", ["transfer.txt", "noise_detector.txt", "noise_gates.txt", "noise_preamp.txt",
                                  "chain_op.txt"])
def test_missing_table_gives_no_figure(tmp_path, capsys, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="no such table"):
        input_noise.noise(tmp_path)
    code, figures, _ = run(tmp_path, capsys)
    assert code == 1 and figures == {}


def test_garbled_number_gives_no_figure(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "noise_detector.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].split()[0] + " nan(ind)"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unreadable number"):
        input_noise.noise(tmp_path)


def test_missing_column_gives_no_figure(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "transfer.txt"
    path.write_text(path.read_text().replace("re_vgate", "re_vgates", 1))
    with pytest.raises(MeasureError, match="no column re_vgate"):
        input_noise.noise(tmp_path)


def test_noise_on_another_sweep_gives_no_figure(tmp_path):
    write_run(tmp_path)
    frequency = np.linspace(150e3, 250e3, 173)
    write_table(tmp_path / "noise_preamp.txt", {"frequency": frequency, "onoise_spectrum": np.ones(173)})
    with pytest.raises(MeasureError, match="one grid"):
        input_noise.noise(tmp_path)


def test_asserted_reset_gives_no_figure(tmp_path):
    write_run(tmp_path)
    write_op(tmp_path, rst=0.8)
    with pytest.raises(MeasureError, match="reset is asserted"):
        input_noise.noise(tmp_path)

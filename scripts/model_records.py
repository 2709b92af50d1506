#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))

import model as bench  # noqa: E402
from sndr import SndrError, fit_sine, read_codes, select  # noqa: E402
from transfer import TransferError, linearity  # noqa: E402

FRAME = bench.FRAME_CLOCKS * bench.CLOCK
FULL_SCALE_CODES = 128

# SPECTRUM
SPECTRUM_CODES = 2048
SPECTRUM_CYCLES = 103  # coprime to 2048, near 1 kHz

# TRANSFER
# A ramp in LFP mode from 10% below to 10% above the code range, with the high-pass corner
# moved to 1 uHz so that the ramp's offset reaches the codes.
TRANSFER_FRAMES = 8192
TRANSFER_OVERDRIVE = 1.1
TRANSFER_SETTLE_CODES = 2  # the low-pass settles from the input's step at SETTLE's fall


def read_parameters(path):
    parameters = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise bench.BenchError(f"cannot read {path}: {error.strerror}; run the model bench first") from None
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] in bench.PARAMETERS:
            parameters[words[0]] = float(words[1])
    missing = [name for name in bench.PARAMETERS if name not in parameters]
    if missing:
        raise bench.BenchError(f"{path} gives no {', '.join(missing)}")
    return parameters


def spectrum_dbfs(codes):
    """Level of each bin against a full-scale sine. The tone falls on a bin, so no window is used."""
    codes = np.asarray(codes, dtype=float)
    spectrum = np.fft.rfft(codes - codes.mean()) * 2 / codes.size
    return 20 * np.log10(np.maximum(np.abs(spectrum), 1e-12) / FULL_SCALE_CODES)


def record_spectrum(model, parameters_path, folder, plot, corner):
    parameters = read_parameters(parameters_path)
    frequency = SPECTRUM_CYCLES / SPECTRUM_CODES / FRAME
    amplitude = bench.SNDR_CODE_AMPLITUDE / bench.code_gain(parameters, frequency)
    codes_path = folder / "spectrum_codes.txt"
    bench.run_model(model, folder, "spectrum", parameters_path, mode=1,
                    frames=bench.SNDR_SKIP_FRAMES + SPECTRUM_CODES + 1, amplitude=f"{amplitude:.6e}",
                    frequency=f"{frequency:.9g}", codes=codes_path)
    times, codes = select(*read_codes(codes_path), bench.SNDR_AFTER, SPECTRUM_CODES)
    fit = fit_sine(times, codes, frequency)

    level = spectrum_dbfs(codes)
    bins = np.arange(level.size) / (codes.size * FRAME)
    draw_spectrum(plot, bins, level, fit.sndr_db, frequency, amplitude, corner)

    print(f"sndr_db = {fit.sndr_db:.3f}")
    print(f"enob = {(fit.sndr_db - 1.76) / 6.02:.3f}")
    print(f"amplitude_codes = {fit.amplitude:.3f}")
    print(f"amplitude_mv = {amplitude * 1e3:.4f}")
    print(f"frequency_hz = {frequency:.3f}")
    print(f"codes = {fit.count}")


def draw_spectrum(path, bins, level, sndr_db, frequency, amplitude, corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.plot(bins[1:] / 1e3, level[1:], linewidth=0.7, color="tab:blue")
    axes.set_xlim(0, bins[-1] / 1e3)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_title(f"Model, {corner} parameters, AP mode, {amplitude * 1e3:.2f} mV at {frequency:.1f} Hz\n"
                   f"{bins.size * 2 - 2} codes, SNDR {sndr_db:.1f} dB", fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def record_transfer(model, parameters_path, folder):
    parameters = read_parameters(parameters_path)
    shifted = {**parameters, "lfp_hp_hz": 1e-6}
    shifted_path = bench.write_parameters(folder / "transfer_params.txt", shifted)
    codes_per_volt = parameters["lfp_gain"] * parameters["th_gain"] / (parameters["ramp_slope_v_per_us"] * bench.CLOCK * 1e6)
    amplitude = TRANSFER_OVERDRIVE * FULL_SCALE_CODES / codes_per_volt
    duration = TRANSFER_FRAMES * FRAME
    codes_path = folder / "transfer_codes.txt"
    bench.run_model(model, folder, "transfer", shifted_path, mode=0, frames=TRANSFER_FRAMES + TRANSFER_SETTLE_CODES + 1,
                    offset=f"{-amplitude:.6e}", slope=f"{2 * amplitude / duration:.6e}", codes=codes_path)
    _, codes = read_codes(codes_path)
    result = linearity(codes[TRANSFER_SETTLE_CODES:])

    print(f"dnl_worst_lsb = {result.dnl_worst:.4f}")
    print(f"inl_worst_lsb = {result.inl_worst:.4f}")
    print(f"missing_codes = {len(result.missing)}")
    print(f"mean_hits = {result.mean_hits:.2f}")
    print(f"ramp_amplitude_mv = {amplitude * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records on the channel model.")
    parser.add_argument("record", choices=["spectrum", "transfer"])
    parser.add_argument("parameters", help="model_params.txt of a model bench run")
    parser.add_argument("--model", required=True, help="the compiled model and testbench (.vvp)")
    parser.add_argument("--out", required=True, help="folder for the run's files")
    parser.add_argument("--plot", help="PNG of the spectrum")
    parser.add_argument("--corner", default="tt", help="the corner of the parameters, for the plot's title")
    options = parser.parse_args(argv)

    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if options.record == "spectrum":
            if not options.plot:
                raise bench.BenchError("the spectrum needs --plot")
            record_spectrum(Path(options.model).resolve(), Path(options.parameters).resolve(), folder.resolve(),
                            options.plot, options.corner)
        else:
            record_transfer(Path(options.model).resolve(), Path(options.parameters).resolve(), folder.resolve())
    except (bench.BenchError, SndrError, TransferError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

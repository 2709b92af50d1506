#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))

import model as bench  # noqa: E402
import sinefit  # noqa: E402
import trim  # noqa: E402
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

# CHANNEL SNDR
# The channel bench's circuit at trim code 2, in AP from power-up, converts the model bench's
# SNDR tone. SETTLE's fall starts the high-pass from rest, and its transient is left to decay
# for 80 frames (4 ms, 8.5 time constants of a 340 Hz corner) before the fitted codes. A start
# phase that cancels it would need a first-order band near the corner, and the transistor band
# peaks there.
CHANNEL = ROOT / "benches" / "channel.sp"
RECORD_SKIP_FRAMES = 80
RECORD_CODES = 128
RECORD_CYCLES = 13  # a 256-frame period, so the 128 codes fall at distinct phases
RECORD_CODE = 2
RECORD_LEAD_CLOCKS = 20  # the record starts this far into the first fitted frame, before its hold edge
RECORD_TAIL_CLOCKS = 10  # and ends after the last code's VALID
RECORD_SIGNALS = ["trk", "valid"] + [f"data{bit}" for bit in range(7, -1, -1)]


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


def record_deck(header, netlist, amplitude, frequency):
    """The channel bench's circuit in AP from the start, with a sine of the given peak difference from
    SETTLE's fall, written only over the fitted frames."""
    replaced = {
        "vsp": f"vsp sp 0 sin(0 {amplitude / 2:.6e} {frequency:.9g} {trim.SETTLE_FALL:.6g})",
        "vsn": f"vsn sn 0 sin(0 {-amplitude / 2:.6e} {frequency:.9g} {trim.SETTLE_FALL:.6g})",
        "vmode": "vmode mode 0 {vdd}",
        "vtrim0": f"vtrim0 fs_trim0 0 {'{vdd}' if RECORD_CODE & 1 else 0}",
        "vtrim1": f"vtrim1 fs_trim1 0 {'{vdd}' if RECORD_CODE & 2 else 0}",
        "vtrim2": f"vtrim2 fs_trim2 0 {'{vdd}' if RECORD_CODE & 4 else 0}",
    }
    lines, found = [], []
    for line in bench.circuit(CHANNEL):
        word = line.split()[0].lower() if line.split() else ""
        if word in replaced:
            found.append(word)
            line = replaced[word]
        lines.append(line)
    if sorted(found) != sorted(replaced):
        raise bench.BenchError(f"{CHANNEL.name} holds the sources {sorted(found)}, not {sorted(replaced)} once each")

    start = trim.SETTLE_FALL + RECORD_SKIP_FRAMES * FRAME + RECORD_LEAD_CLOCKS * bench.CLOCK
    end = trim.SETTLE_FALL + (RECORD_SKIP_FRAMES + RECORD_CODES) * FRAME + RECORD_TAIL_CLOCKS * bench.CLOCK
    saved = " ".join(f"v({name})" for name in RECORD_SIGNALS)
    control = [
        f"save {saved}",
        f"tran 50n {end:.6g} {start:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata channel_record.txt {saved}",
    ]
    return bench.deck(f"channel at trim code {RECORD_CODE} converting a sine in the ap band", header, netlist,
                      lines, control)


def fitted_codes(times, codes):
    """The record's codes from the first fitted frame on, times from SETTLE's fall."""
    return select(np.asarray(times, dtype=float), np.asarray(codes), RECORD_SKIP_FRAMES * FRAME, RECORD_CODES)


def record_channel_sndr():
    folder, header, netlist, vdd = trim.signoff_environment()
    parameters, _ = bench.block_parameters(folder, header, netlist, vdd)
    bench.write_parameters(folder / "model_params.txt", parameters)
    silent = bench.quiet(folder, parameters)
    model = bench.compile_model(folder)

    frequency = RECORD_CYCLES / 256 / FRAME
    amplitude = bench.SNDR_CODE_AMPLITUDE / bench.code_gain(parameters, frequency)
    bench.simulate("channel_record", record_deck(header, netlist, amplitude, frequency), folder)
    samples = sinefit.read_wrdata(folder / "channel_record.txt", vdd)
    times, codes = fitted_codes([time - trim.SETTLE_FALL for time, _ in samples], [code for _, code in samples])

    bench.run_model(model, folder, "model_record", silent, mode=1, frames=RECORD_SKIP_FRAMES + RECORD_CODES + 2,
                    amplitude=f"{amplitude:.6e}", frequency=f"{frequency:.9g}", codes=folder / "model_record_codes.txt")
    model_times, model_codes = bench.same_frames(times, *read_codes(folder / "model_record_codes.txt"))

    transistors = fit_sine(times, codes, frequency)
    fitted = fit_sine(model_times, model_codes, frequency)
    return dict(amplitude=amplitude, frequency=frequency, transistors=transistors, model=fitted,
                transistor_codes=codes, model_codes=model_codes)


def print_channel_sndr(result):
    transistors, fitted = result["transistors"], result["model"]
    print(f"amplitude_mv = {result['amplitude'] * 1e3:.4f}")
    print(f"frequency_hz = {result['frequency']:.3f}")
    print(f"codes = {transistors.count}")
    for name, fit, codes in (("transistors", transistors, result["transistor_codes"]),
                             ("model", fitted, result["model_codes"])):
        print(f"{name}_amplitude_codes = {fit.amplitude:.3f}")
        print(f"{name}_offset_code = {fit.offset:.3f}")
        print(f"{name}_residual_lsb = {fit.residual_rms:.4f}")
        print(f"{name}_end_codes = {int(np.count_nonzero((codes == 0) | (codes == 255)))}")
        print(f"{name}_sndr_db = {fit.sndr_db:.3f}")
    print(f"sndr_difference_db = {fitted.sndr_db - transistors.sndr_db:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records on the channel model and the transistor channel.")
    parser.add_argument("record", choices=["spectrum", "transfer", "channel-sndr"])
    parser.add_argument("parameters", nargs="?", help="model_params.txt of a model bench run")
    parser.add_argument("--model", help="the compiled model and testbench (.vvp)")
    parser.add_argument("--out", help="folder for the run's files")
    parser.add_argument("--plot", help="PNG of the spectrum")
    parser.add_argument("--corner", default="tt", help="the corner of the parameters, for the plot's title")
    options = parser.parse_args(argv)

    try:
        # channel-sndr runs under signoff, in its run folder, and sets its own parameters.
        if options.record == "channel-sndr":
            print_channel_sndr(record_channel_sndr())
            return 0
        if not (options.parameters and options.model and options.out):
            raise bench.BenchError(f"the {options.record} record needs a parameter file, --model and --out")
        folder = Path(options.out)
        folder.mkdir(parents=True, exist_ok=True)
        if options.record == "spectrum":
            if not options.plot:
                raise bench.BenchError("the spectrum needs --plot")
            record_spectrum(Path(options.model).resolve(), Path(options.parameters).resolve(), folder.resolve(),
                            options.plot, options.corner)
        else:
            record_transfer(Path(options.model).resolve(), Path(options.parameters).resolve(), folder.resolve())
    except (bench.BenchError, SndrError, TransferError, sinefit.SineFitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""SFDR bench: the model's output for a 10 kHz sine at full scale."""

import sys
import time

import numpy as np

from scgain import harmonics, model, modelbench, spice

CLOCK = 1e6
# Coherent record: 41 cycles (prime) in 4096 samples is 10.01 kHz, every harmonic in a bin of its
# own and no window. 64 cycles of the same tone run ahead of it to let the start-up die away.
SAMPLES = 4096
CYCLES = 41
WARMUP = 64
OUTPUT_SWING = 0.8

# A sine keeps moving after the prediction: C3 and C4 leave x when p1e falls, half a clock before the
# ADC samples at the end of phase 2, so phase 1 sees the input of that instant.
PREDICTION_LEAD = 0.5e-6


def record(stage, samples=SAMPLES, cycles=CYCLES, warmup=WARMUP, lead=PREDICTION_LEAD):
    """End-of-phase-2 outputs of the stage for an input sine that gives OUTPUT_SWING peak to peak.

    Phase 1 takes the sine lead seconds before each sample; a lead of 0 is an input held over the cycle.
    """
    amplitude = OUTPUT_SWING / 2 / model.NOMINAL_GAIN
    steps = np.arange(-warmup, samples)
    phase = 2 * np.pi * cycles * steps / samples
    inputs = amplitude * np.sin(phase)
    predicted = amplitude * np.sin(phase - 2 * np.pi * cycles * lead * CLOCK / samples)
    outputs = stage.run(list(inputs), predicted=list(predicted))
    return outputs[warmup:]


def main():
    started = time.monotonic()
    stage = modelbench.build_stage()
    print(f"model built in {time.monotonic() - started:.0f} s; {SAMPLES} samples of "
          f"{CYCLES * CLOCK / SAMPLES / 1e3:.3f} kHz", flush=True)
    output = record(stage)
    figures = harmonics.spectrum(output, CYCLES)
    held = harmonics.spectrum(record(stage, lead=0.0), CYCLES)

    # keep the record for the datasheet's spectrum
    np.savetxt(f"{spice.environment('SIGNOFF_DIR')}/sfdr_record.txt", output,
               header=f"end-of-phase-2 differential output (V), {SAMPLES} samples at 1 MHz, {CYCLES} cycles")
    print(f"output {2 * figures['amplitude']:.4f} Vpp differential")
    print("model: OTA DC transfer and settling of this corner, no device noise")
    print(f"sine moving through the cycle, prediction {PREDICTION_LEAD * 1e9:.0f} ns ahead of the sample")
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"hd3_db = {figures['hd3_db']:.2f}")
    print("same sine held over each cycle")
    print(f"sfdr_held_db = {held['sfdr_db']:.2f}")
    print(f"hd3_held_db = {held['hd3_db']:.2f}")
    print(f"sfdr bench took {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, model.ModelError, harmonics.SpectrumError) as error:
        print(f"sfdr bench failed: {error}", file=sys.stderr)
        sys.exit(1)

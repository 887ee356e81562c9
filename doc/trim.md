# Two-point trim

Artsig is trimmed once, at production test, at 3.3 V and 27 C. The tester converts a zero-scale input (0.2 V) and a full-scale input (1.5 V) untrimmed, eight conversions at each point, and derives two words that map the mean code of each point onto its ideal code. The words are then held on the logic's pins at every supply and temperature in the field. The logic forms

    result = (raw - offset) * gain / 32768, rounded to nearest and saturated to 17 bits

with offset[16:0] in raw codes (two's complement) and gain[15:0] in Q1.15 (0x8000 is 1.0).

## Derivation

With the mean codes M0 at V0 and M1 at V1 and the ideal codes C(V) = (V - 0.85 V) * 32640 / 1.5 V:

    g = (C(V1) - C(V0)) / (M1 - M0)
    gain = round(32768 g)
    offset = round(M0 - C(V0) / g)

`make trim` runs this derivation (tools/trim.tcl, on benches/lib/trim.tcl). The model bench calls the same code.

| command | source of the codes |
|---|---|
| `make trim` | the real-number model with model/typical.params (`make model-params`), 8 conversions at each point in one run |
| `make trim PARAMS=FILE` | the model with another parameter file |
| `make trim RESULTS=FILE` | a tester's result file |

A result file holds one conversion a line, the input in volts and the untrimmed code (tests/cases/trim_good.txt is an example). It must hold exactly two input voltages within 0.2 to 1.5 V and exactly eight codes at each. The lower voltage is the zero-scale point whatever the order of the lines. A missing file, a garbled line, a third voltage, a point with another count, a code outside 17 bits, a full-scale mean that is not above the zero-scale mean, or a word that does not fit its width stops the target with one line that names the file and the fault. The target prints the mean of each point, both words in decimal and hex, and the code that the logic will give at each rounded mean with those words.

## Production procedure

1. Power the part at 3.3 V and 27 C, assert rst_n across the start of CLK, then release it. The logic holds RST for its 12 idle cycles.
2. Set offset = 0 and gain = 0x8000, and hold START high, so conversions follow back to back.
3. Apply 0.2 V. The input must have settled before CLK falls in cycle 0 of the first conversion that is kept, and may be switched while ADVANCE is high (cycle 255). Record RESULT at eight DONE pulses.
4. Apply 1.5 V in the same way and record eight more results.
5. Write the sixteen `VIN CODE` lines to a file and run `make trim RESULTS=FILE`.
6. Program the two words on the offset and gain pins (fuses or a register of the hub).

One result file covers one part. The tester keeps the file with the part's record, since the words can be derived again from it.

## Trimmed error budget

The specification holds the trimmed error within 1 mV from 0.2 to 1.5 V at every corner, with mismatch. The trim removes offset and gain at 3.3 V and 27 C. What is left is the residue that the trim cannot reach, the noise of the conversion and of the trim, the rounding of the words, and the drift of offset and gain from the trim conditions to each corner.

| term | budget | what the model bench showed |
|---|---|---|
| quantization residue | 0.16 mV | the residue y2[256] is not digitized; up to 3.5 codes on the 50 mV grid |
| noise, 3 sigma of one conversion | 0.07 mV | 24 uV rms a conversion at typical from the noise testbench's .noise estimate (252 uV a sample, 15 uV held for a conversion) |
| noise of the trim words | 0.01 mV | 8 conversions averaged at each point |
| word rounding | 0.03 mV | half a code of offset, 1/65536 of gain at full scale |
| offset drift | 0.30 mV | -0.18 to +0.01 mV at slow and -0.01 to +0.27 mV at fast over the 5 mismatch samples of each corner |
| gain drift | 0.10 mV | integrator1's leak moves by about 5e-5 from 27 C to either corner, about 1.5 codes at the ends of the range |
| nonlinearity of the OTAs and settling | 0.20 mV | not in the model, whose integrators are linear; the steps row holds the transistors' step errors |
| reserve | 0.13 mV | |
| total | 1.0 mV | |

The drift comes from the first integrator. Its constant step (OTA1's offset and the charge that its switches inject, 0.15 mV of y1 a cycle at typical without mismatch) changes with the temperature and supply, and it is input-referred by b1 = 0.3, so 0.08 mV of y1 a cycle moves the result by 0.27 mV. The capacitor ratios do not drift (b1 and a1 change by less than 1e-5), but the fitted leak of integrator1 does (-8e-5 at 27 C and -4e-5 at -20 C on the slow process, -1.6e-4 at 27 C and -2.2e-4 at 85 C on the fast one). The second integrator's leak and the comparator's threshold are shaped by the loop and move the result by less than a code.

## Figures

The figures below are the model's, with parameters from transistor block runs (integrator1 extracted, the other blocks schematics). The five mismatch samples of each corner come from the model bench in the CI run of commit 5df426d. The slow and fast runs without mismatch are not part of CI, and come from `signoff sim signoff/artsig.toml model --corner C` on the same work tree.

| corner | worst trimmed error, 5 samples | without mismatch | offset drift from the trim conditions, 5 samples | trim words without mismatch |
|---|---|---|---|---|
| typical | 0.09 to 0.23 mV | 0.14 mV | none (trimmed at the corner) | offset 11, gain 32757 |
| slow | 0.09 to 0.28 mV | 0.14 mV | -0.18 to +0.01 mV | offset 10, gain 32760 |
| fast | 0.18 to 0.46 mV | 0.23 mV | -0.01 to +0.27 mV | offset 13, gain 32753 |

The worst case, fast sample 5, drifts by 0.27 mV in offset and leaves 0.46 mV, which also meets the 0.5 mV stretch row. The trimmed errors are whole codes (0.0919 mV is two codes), because the model's results are codes and the words are derived from means.

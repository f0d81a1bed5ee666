# Pin capacitance

The capacitance bench measures every input pin of every cell and the Z pin of each three-state cell, and writes `capacitance`, `rise_capacitance` and `fall_capacitance` for each. It runs at every corner, timed or not, in the worker's one circuit. `capacitance` is the mean of the written rise and fall values.

## Inputs

An input is driven by a ramp from 0 to VDD and back. Each edge lasts the 0 to 100% time of the library's driver waveform at its smallest index slew (0.01 ns in the kit's header, so 16.7 ps). The rising edge starts at 0.1 ns, and the pin stays high for 1 ns before it falls and stays low for 1 ns. The charge delivered by the pin's source up to the start of the falling edge, divided by VDD, is the rise capacitance, and the charge from there to the end of the transient, divided by VDD, is the fall capacitance. Every other input sits at a rail, and the output is loaded with 0.5 fF.

An input is measured in every combination of the other inputs, and the largest value over those side states is written. A mean would under-load STA where the cell sits in its heaviest state, for example einvp_1's A in a ring whose every TE is high (R3 of the design review).

## Three-state outputs

Z is measured with the driver off, in every input state in which its `three_state` function is true. It is driven by the holding source through 1 ohm, with no external load.

In a disabled ebufn the data transistor whose gate the quiet A input holds on joins Z to the node behind it, but only over part of the swing. With A low the node behind the NMOS follows Z while Z is low, so it loads a rising bus early and a falling bus late. With A high the node behind the PMOS does the opposite. The charge that the enabled driver must move before the bus crosses its delay threshold therefore depends on the edge and on the quiet input. The bench integrates each edge's charge from the start of the ramp until the ramp crosses the header's output threshold, and divides it by that share of VDD (half of it at the kit's 50%). The ramp is the driver waveform at the largest index slew (1.5 ns, so 2.5 ns from 0 to 100%), because a bus that carries disabled drivers is heavily loaded and slow, and on the smallest slew's ramp the node behind the data transistor lags Z.

Liberty has one capacitance per pin and edge, and STA does not know the quiet input of a disabled driver. On edited copies of the library (the study in the message of commit 30fc20e), OpenSTA 3.1 ignored pin-level `receiver_capacitance` groups, with or without `when`, and `rise_capacitance_range` only separated its min from its max analysis. One value per edge must therefore serve every quiet input.

The written `rise_capacitance` of Z is the largest over the disabled states, as for an input, because the mean under-loads STA on a rising bus whose disabled drivers sit in their heaviest state (A low on an ebufn). The written `fall_capacitance` is the mean over the disabled states, because the largest falling charge over-loads every falling bus, even that of `bus_high`, whose quiet state gives it. The falling bus is faster than the 2.5 ns ramp, which is the likely reason, but no run has measured the node behind the PMOS on the bus. In a copy of the tt_025C_1v80 library with the largest falling Z of ebufn_2 and ebufn_8 (the trial in the message of commit 7d9e9ee), `bus_low` falling missed by +23.06% and `bus_high` falling by +11.84%.

| setting | input | Z |
|---|---|---|
| ramp (0 to 100%) | the driver waveform at the smallest index slew | the driver waveform at the largest index slew |
| charge window | the whole swing of each edge | each edge until the output threshold |
| divided by | VDD | the threshold's share of VDD |
| side states | every combination of the other inputs | every state with the driver off |
| written rise | the largest over the side states | the largest over the disabled states |
| written fall | the largest over the side states | the mean over the disabled states |
| largest step | a fifth of the ramp | a fifth of the ramp |
| transient options | gmin 1e-15, reltol 1e-4, abstol 1e-15, vntol 1e-7, chgtol 1e-18, itl1 100, Sparse | the same |

A side state that fails, or a charge that is not positive, fails the pin with no value, and the writer then refuses the cell unless it stands on `signoff/pending` as a `ugli:liberty:` row. Each point sets its elements with `alter` and is cached like every other point. You find each pin's side-state count, its rise and fall values and the spread between the largest and the least state in the report's Pin capacitance section.

Z's written rise value is also part of the index of the driver's own `cell_rise` and `rise_transition` tables, and its fall value part of the index of its fall tables (see [the timing bench](timing.md#three-state-data-arcs)). OpenSTA loads each edge of a net with that edge's Z, so the driver's own Z cancels out of its own tables on both edges, and the Z value matters only for the other, disabled drivers on a bus.

## Timed paths onto a bus

The paths `bus_low` and `bus_high` of `tests/cases/paths/paths.toml` run inv_1, buf_1 and einvp_1 onto a bus on which ebufn_2 and ebufn_8 sit disabled, then an inv_1. Their A inputs are low in `bus_low` and high in `bus_high`. The figures below come from `make paths` in the `make -j6 sample CORNER=tt_025C_1v80` run on the sources of commit 8bc190f, at 53.13 ps input slew. An input edge of `start_e` gives the same edge on the bus.

| path | A of the disabled drivers | bus edge | OpenSTA (ps) | ngspice (ps) | error | result |
|---|---|---|---|---|---|---|
| bus_low | low | rising | 758.63 | 741.29 | +2.34% | pass |
| bus_low | low | falling | 499.74 | 468.25 | +6.72% | pass |
| bus_high | high | rising | 758.63 | 498.75 | +52.11% | listed miss |
| bus_high | high | falling | 499.74 | 515.25 | -3.01% | pass |

The rising bus with A high misses the 10% bound, slow in STA by +52.11%, and stands on `signoff/pending` as `miss:path/bus_high/rise`. STA loads it with the rising Z of A low, the heavier state. ngspice gives the rising path 741.29 ps with A low and 498.75 ps with A high, so no single value per edge brings both within 10%. A sweep of the summed Z in a copy of the library put the best single value at about 19.5% on each side (commit 30fc20e). The written rise keeps STA from timing a rising bus fast, which would let a setup check pass on a circuit that is slower.

## Figures of the committed sample

The figures below are from the committed tt_025C_1v80 sample (`make -j6 sample CORNER=tt_025C_1v80` on the sources of commit 8bc190f). Z's two disabled states lie at the written rise and a rise spread below it, and half the fall spread above and below the written fall.

| cell | pin | side states | rise (fF) | fall (fF) | rise spread (fF) | fall spread (fF) |
|---|---|---|---|---|---|---|
| inv_1 | A | 1 | 2.423 | 2.423 | 0 | 0 |
| nand3_1 | B | 4 | 2.59 | 2.556 | 0.7324 | 0.6826 |
| einvp_1 | A | 2 | 2.649 | 2.649 | 1.271 | 1.292 |
| einvp_1 | Z | 2 | 3.416 | 2.712 | 1.778 | 1.808 |
| ebufn_2 | Z | 2 | 5.804 | 4.719 | 3.508 | 4.36 |
| ebufn_8 | TE_B | 2 | 11.65 | 11.65 | 0.1296 | 0.1299 |
| ebufn_8 | Z | 2 | 21.37 | 17.15 | 12.83 | 15.3 |

In the checker's run of the same sample every capacitance entry lies within 0.03% of the written value.

## Checks

The checker simulates every written pin capacitance and the report's Pin capacitance table again with decks of its own, Z with the same ramp and window, and passes an entry within 5%. `signoff run` compares each committed library with the one just built within 1%, and its ff_for_tt fault, which gives ff_n40C_1v95 the tt section, is caught there on the pin capacitances. [check/README.md](../check/README.md) gives the checker's definition.

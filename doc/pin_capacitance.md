# Pin capacitance

The capacitance bench measures every input pin of every cell and the Z pin of each three-state cell as charge over swing, and writes `capacitance`, `rise_capacitance` and `fall_capacitance` for each. It runs at every corner, timed or not, in the worker's one circuit.

## Measurement

The pin is driven by a ramp from 0 to VDD and back. Each edge lasts the 0 to 100% time of the library's driver waveform at its smallest index slew (0.01 ns in the kit's header, so 16.7 ps). The rising edge starts at 0.1 ns, and the pin stays high for 1 ns before it falls and stays low for 1 ns. The charge delivered by the pin's source up to the start of the falling edge, divided by VDD, is the rise capacitance, and the charge from there to the end of the transient, divided by VDD, is the fall capacitance. Every other input sits at a rail, and the output is loaded with 0.5 fF.

Z of a three-state cell is measured in every input state in which its `three_state` function is true, that is with the driver off. It is driven by the holding source through 1 ohm, with no external load.

| setting | value |
|---|---|
| side states | every combination of the other inputs, and for Z every state with the driver off |
| largest step | a fifth of the ramp |
| transient options | gmin 1e-15, reltol 1e-4, abstol 1e-15, vntol 1e-7, chgtol 1e-18, itl1 100, Sparse |
| written rise and fall | the largest value over the side states |
| written `capacitance` | the mean of the written rise and fall |

The largest value is taken because a mean over side states would under-load STA (R3 of the design review). A side state that fails, or a charge that is not positive, fails the pin with no value, and the writer then refuses the cell unless it stands on `signoff/pending` as a `ugli:liberty:` row. Each point sets its elements with `alter` and is cached like every other point. You find each pin's side-state count, its rise and fall values and the spread between the largest and the least state in the report's Pin capacitance section.

## Figures of the committed sample

The figures below are from the committed tt_025C_1v80 sample (`make -j6 sample CORNER=tt_025C_1v80` at commit 1658603).

| cell | pin | side states | rise (fF) | fall (fF) | rise spread (fF) |
|---|---|---|---|---|---|
| inv_1 | A | 1 | 2.423 | 2.423 | 0 |
| nand3_1 | B | 4 | 2.59 | 2.556 | 0.7324 |
| einvp_1 | A | 2 | 2.649 | 2.649 | 1.271 |
| einvp_1 | Z | 2 | 2.903 | 2.707 | 0.221 |
| ebufn_2 | Z | 2 | 5.37 | 4.73 | 0.9953 |
| ebufn_8 | TE_B | 2 | 11.65 | 11.65 | 0.1296 |
| ebufn_8 | Z | 2 | 19.03 | 17.14 | 2.793 |

The written Z capacitance, the mean of Z's rise and fall, sets the external load of every three-state timing entry (see [the timing bench](timing.md#three-state-data-arcs)).

## Checks

The checker simulates every written pin capacitance and the report's Pin capacitance table again with decks of its own and passes an entry within 5%. `signoff run` compares each committed library with the one just built within 1%, and its ff_for_tt fault, which gives ff_n40C_1v95 the tt section, is caught there on the pin capacitances. [check/README.md](../check/README.md) gives the checker's definition.

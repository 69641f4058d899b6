# Buffers: problems met

**Clock chain too slow.** The first clock buffer had three inverters with a 0.2 um first stage and a fanout of two to three. At tt and 3.28 GHz, with 0.3 V from the tank, CKV reached only 0.86 V. Each stage had a gain barely above one at that frequency. The chain now has four stages at minimum length, with the second stage equal to the first, and a larger coupling capacitor so that more of the tank swing reaches the first gate.

**Longer channels for flicker.** We tried 0.16 to 0.26 um in the first two stages to lower flicker noise. At slow and 3.7 GHz the duty fell to 45 % at 0.16 um (0.3 V from the tank) and to 47 % at 0.18 um (0.4 V), and at 0.26 um the chain no longer switched every cycle. A longer first stage alone is worse, because its trip point no longer matches the second stage. Every stage stays at 0.13 um.

**Duty at slow near the top band.** Both chains ran at 45 % duty at slow and 3.7 GHz, the same error on each side. A weak cross-coupled inverter pair between the third-stage outputs brought it to 49.8 % with a wider first stage. A pair as large as half the third stage made the two sides disagree (47 % against 51 %), so it stays at a quarter.

**CML bias current too low.** The first CML buffer had an rppd reference into a 1:20 mirror. The kit NMOS is weaker than we had assumed (about 50 uA/um at 0.7 V gate-source), and after the mirror was resized the cell still drew only 2.9 mA at slow and gave 565 mV differential. The reference now uses rhigh, whose negative temperature coefficient offsets the slow corner, the mirror is 1:96 into a wider tail, and the loads went from 150 to 210 ohm. The pair went from 24 to 16 um to bring its input capacitance from 28 to 23 fF.

**Figures printed with the bench prefix.** The bench first printed `buffers.cin_ff = ...`, and signoff reported that no figure was printed. A deck prints the bare name (`cin_ff = ...`) and signoff adds the bench name.

**Parameters in the control section.** A `.param` value can't be used in a `.control` expression. The bench reads the source resistance back from the device (`@rsp[resistance]`) so that the value is written once.

**CKV load a third of the real one.** The bench loaded CKV and CKVB with 15 fF each, 10 fF for the TSPC cell and 5 fF for the sampler. The first cell and the re-timer, counting from their extracted layouts, draw 44 to 49 fF from CKV over the corners, since 31 um of clocked gates hang on it. CKVB drives no cell in the loop. The bench now loads CKV with 49 fF and leaves CKVB with its own wire, and the chain keeps its sizes (see the Results).

# Liberty samples

| file | made by | contents |
|---|---|---|
| acsent_R_tt.lib | `make sample` (`acsent lib --flavour R` on INVx1, NAND2xp5, AOI211xp5, OAI22xp5, XNOR2xp5, MAJIxp5, FAx1 and BUFx8, then a copy of build/lib/acsent_R_tt.lib), at ffb84be, again with the code of c540c49, whose pin capacitance is read at the slew of a self-loaded net, and again with the code of 3f15f38, which adds leakage and internal power | R flavour at TT, 0.7 V, 25 C; INVx1, NAND2xp5, AOI211xp5, OAI22xp5, XNOR2xp5, MAJIxp5 and BUFx8 with their timing, leakage and internal power, with FAx1 left out whole because the load on CON moves its SN delays, as signoff/pending lists; 296.6 KB, under the 300 KB that a sample may take |

| acsent_sequential_R_tt.lib | `make sample-sequential` (`python -m acsent.clocked DFFHQNx1 DHLx1`, then a copy of build/lib/acsent_sequential_R_tt.lib), with the code of 87bcc30 | R flavour at TT; the flip-flop DFFHQNx1 and the latch DHLx1 with clock to output, latch data to output, setup, hold and pulse-width tables, leakage and internal power; 33.3 KB. The setup fault of signoff/acsent.toml compares its DFFHQNx1 tables with the searches of a patched copy |

The files are generated and are not edited. `signoff run` holds each one to the library that CI has just built, through the `[[rebuilt]]` entries of signoff/acsent.toml and signoff/acsent_sequential.toml.

# Liberty samples

| file | made by | contents |
|---|---|---|
| acsent_R_tt.lib | `make sample` (`acsent lib --flavour R` on INVx1, NAND2xp5, AOI211xp5, OAI22xp5, XNOR2xp5, MAJIxp5, FAx1 and BUFx8, then a copy of build/lib/acsent_R_tt.lib), at ffb84be, and again with the code of c540c49, whose pin capacitance is read at the slew of a self-loaded net | R flavour at TT, 0.7 V, 25 C; INVx1, NAND2xp5, AOI211xp5, OAI22xp5, XNOR2xp5, MAJIxp5 and BUFx8, with FAx1 left out whole because the load on CON moves its SN delays, as signoff/pending lists |

The files are generated and are not edited. `signoff run` holds each one to the library that CI has just built, through the `[[rebuilt]]` entry of signoff/acsent.toml.

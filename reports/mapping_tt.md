# Yosys mapping, made by `python -m acsent.mapping build/lib/acsent_R_tt.lib build/lib/acsent_L_tt.lib build/lib/acsent_SL_tt.lib` at commit 70ac4de

Yosys 0.69+post, designs yosys/adder4.v and yosys/control.v.

| library | design | cells used | instances | proof |
|---|---|---|---|---|
| build/lib/acsent_R_tt.lib | adder4 | 4 INVx1, 4 MAJIxp5, 8 XNOR2xp5 | 16 | equal |
| build/lib/acsent_R_tt.lib | control | 2 AOI211xp5, 16 INVx1, 17 NAND2xp5, 1 XNOR2xp5 | 36 | equal |
| build/lib/acsent_L_tt.lib | adder4 | 4 INVx1, 4 MAJIxp5, 8 XNOR2xp5 | 16 | equal |
| build/lib/acsent_L_tt.lib | control | 2 AOI211xp5, 16 INVx1, 17 NAND2xp5, 1 XNOR2xp5 | 36 | equal |
| build/lib/acsent_SL_tt.lib | adder4 | 4 INVx1, 4 MAJIxp5, 8 XNOR2xp5 | 16 | equal |
| build/lib/acsent_SL_tt.lib | control | 2 AOI211xp5, 16 INVx1, 17 NAND2xp5, 1 XNOR2xp5 | 36 | equal |

PASS: every design is mapped onto library cells alone and proved equal to its RTL

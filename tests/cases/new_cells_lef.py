"""Writes tests/cases/new_cells.lef: the size and pins of each new-cell case, one M1 rectangle a pin."""
import os

# name: width (um), inputs, outputs; the height is the kit's 7.5-track 0.27 um
CELLS = {"INVn2p3_ASAP7_75t_R": (0.162, ["A"], ["Y"]), "nand2_n3p3": (0.216, ["A", "B"], ["Y"]),
         "BUFx8copy_ASAP7_75t_R": (0.648, ["A"], ["Y"])}

lines = ["# Written for the new-cell cases by tests/cases/new_cells_lef.py: the size and pins of each cell of",
         "# tests/cases that the kit does not hold", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
for name, (width, inputs, outputs) in CELLS.items():
    lines += [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;", f"  SIZE {width} BY 0.27 ;",
              "  SYMMETRY X Y ;", "  SITE asap7sc7p5t ;"]
    x = 0.018
    for pin in inputs + outputs:
        direction = "INPUT" if pin in inputs else "OUTPUT"
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", "    USE SIGNAL ;", "    PORT", "      LAYER M1 ;",
                  f"        RECT {x:.3f} 0.027 {x + 0.018:.3f} 0.243 ;", "    END", f"  END {pin}"]
        x += 0.054
    for pin, use, y in (("VDD", "POWER", 0.261), ("VSS", "GROUND", -0.009)):
        lines += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;", "    PORT",
                  "      LAYER M1 ;", f"        RECT 0 {y:g} {width} {y + 0.018:g} ;", "    END", f"  END {pin}"]
    lines += [f"END {name}", ""]
lines += ["END LIBRARY", ""]
with open(os.path.join(os.path.dirname(__file__), "new_cells.lef"), "w") as handle:
    handle.write("\n".join(lines))

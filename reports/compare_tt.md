Made by `acsent compare` at commit 70ac4de.

AOI211xp5_ASAP7_75t_R: functions, pins and timing groups match
OAI22xp5_ASAP7_75t_R: functions, pins and timing groups match
XNOR2xp5_ASAP7_75t_R: functions, pins and timing groups match
MAJIxp5_ASAP7_75t_R: functions, pins and timing groups match
FAx1_ASAP7_75t_R timing_type of CON->SN [!A * !B * CI]: acsent combinational_fall, kit combinational_rise (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_R timing_type of CON->SN [!A * B * !CI]: acsent combinational_fall, kit combinational_rise (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_R timing_type of CON->SN [!A * B * CI]: acsent combinational_rise, kit combinational_fall (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_R timing_type of CON->SN [A * !B * !CI]: acsent combinational_fall, kit combinational_rise (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_R timing_type of CON->SN [A * !B * CI]: acsent combinational_rise, kit combinational_fall (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_R timing_type of CON->SN [A * B * !CI]: acsent combinational_rise, kit combinational_fall (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_R timing group A->SN [default]: acsent none, kit non_unate combinational (acsent writes no default group for a non_unate arc, because OpenSTA writes both senses' defaults into SDF as alike unconditional IOPATH entries (design review DR15))
FAx1_ASAP7_75t_R timing group B->SN [default]: acsent none, kit non_unate combinational (acsent writes no default group for a non_unate arc, because OpenSTA writes both senses' defaults into SDF as alike unconditional IOPATH entries (design review DR15))
FAx1_ASAP7_75t_R timing group CI->SN [default]: acsent none, kit non_unate combinational (acsent writes no default group for a non_unate arc, because OpenSTA writes both senses' defaults into SDF as alike unconditional IOPATH entries (design review DR15))
FAx1_ASAP7_75t_R load on CON in A->SN: acsent tables for equal loads on CON and SN, kit no CON load axis (no Liberty form that OpenSTA applies carries the load on the other output: it reads a related_out_total_output_net_capacitance axis but evaluates it at zero related load (second review case 1); the per-cell JSON gives the delay's change per fF of extra load on it)
FAx1_ASAP7_75t_R load on CON in B->SN: acsent tables for equal loads on CON and SN, kit no CON load axis (no Liberty form that OpenSTA applies carries the load on the other output: it reads a related_out_total_output_net_capacitance axis but evaluates it at zero related load (second review case 1); the per-cell JSON gives the delay's change per fF of extra load on it)
FAx1_ASAP7_75t_R load on CON in CI->SN: acsent tables for equal loads on CON and SN, kit no CON load axis (no Liberty form that OpenSTA applies carries the load on the other output: it reads a related_out_total_output_net_capacitance axis but evaluates it at zero related load (second review case 1); the per-cell JSON gives the delay's change per fF of extra load on it)
FAx1_ASAP7_75t_R timing groups of CON->SN: acsent characterised, not written, kit written (an arc from an output port is characterised into the per-cell JSON and left out of the Liberty, because OpenSTA warns on a timing group whose related pin is an output port (Warning 1212))
BUFx8_ASAP7_75t_R: functions, pins and timing groups match
INVx1_ASAP7_75t_R: functions, pins and timing groups match
NAND2xp5_ASAP7_75t_R: functions, pins and timing groups match
AOI211xp5_ASAP7_75t_L: functions, pins and timing groups match
OAI22xp5_ASAP7_75t_L: functions, pins and timing groups match
XNOR2xp5_ASAP7_75t_L: functions, pins and timing groups match
MAJIxp5_ASAP7_75t_L: functions, pins and timing groups match
FAx1_ASAP7_75t_L timing_type of CON->SN [!A * !B * CI]: acsent combinational_fall, kit combinational_rise (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_L timing_type of CON->SN [!A * B * !CI]: acsent combinational_fall, kit combinational_rise (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_L timing_type of CON->SN [!A * B * CI]: acsent combinational_rise, kit combinational_fall (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_L timing_type of CON->SN [A * !B * !CI]: acsent combinational_fall, kit combinational_rise (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_L timing_type of CON->SN [A * !B * CI]: acsent combinational_rise, kit combinational_fall (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_L timing_type of CON->SN [A * B * !CI]: acsent combinational_rise, kit combinational_fall (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_L timing group A->SN [default]: acsent none, kit non_unate combinational (acsent writes no default group for a non_unate arc, because OpenSTA writes both senses' defaults into SDF as alike unconditional IOPATH entries (design review DR15))
FAx1_ASAP7_75t_L timing group B->SN [default]: acsent none, kit non_unate combinational (acsent writes no default group for a non_unate arc, because OpenSTA writes both senses' defaults into SDF as alike unconditional IOPATH entries (design review DR15))
FAx1_ASAP7_75t_L timing group CI->SN [default]: acsent none, kit non_unate combinational (acsent writes no default group for a non_unate arc, because OpenSTA writes both senses' defaults into SDF as alike unconditional IOPATH entries (design review DR15))
FAx1_ASAP7_75t_L load on CON in A->SN: acsent tables for equal loads on CON and SN, kit no CON load axis (no Liberty form that OpenSTA applies carries the load on the other output: it reads a related_out_total_output_net_capacitance axis but evaluates it at zero related load (second review case 1); the per-cell JSON gives the delay's change per fF of extra load on it)
FAx1_ASAP7_75t_L load on CON in B->SN: acsent tables for equal loads on CON and SN, kit no CON load axis (no Liberty form that OpenSTA applies carries the load on the other output: it reads a related_out_total_output_net_capacitance axis but evaluates it at zero related load (second review case 1); the per-cell JSON gives the delay's change per fF of extra load on it)
FAx1_ASAP7_75t_L load on CON in CI->SN: acsent tables for equal loads on CON and SN, kit no CON load axis (no Liberty form that OpenSTA applies carries the load on the other output: it reads a related_out_total_output_net_capacitance axis but evaluates it at zero related load (second review case 1); the per-cell JSON gives the delay's change per fF of extra load on it)
FAx1_ASAP7_75t_L timing groups of CON->SN: acsent characterised, not written, kit written (an arc from an output port is characterised into the per-cell JSON and left out of the Liberty, because OpenSTA warns on a timing group whose related pin is an output port (Warning 1212))
BUFx8_ASAP7_75t_L: functions, pins and timing groups match
INVx1_ASAP7_75t_L: functions, pins and timing groups match
NAND2xp5_ASAP7_75t_L: functions, pins and timing groups match
AOI211xp5_ASAP7_75t_SL: functions, pins and timing groups match
OAI22xp5_ASAP7_75t_SL: functions, pins and timing groups match
XNOR2xp5_ASAP7_75t_SL: functions, pins and timing groups match
MAJIxp5_ASAP7_75t_SL: functions, pins and timing groups match
FAx1_ASAP7_75t_SL timing_type of CON->SN [!A * !B * CI]: acsent combinational_fall, kit combinational_rise (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_SL timing_type of CON->SN [!A * B * !CI]: acsent combinational_fall, kit combinational_rise (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_SL timing_type of CON->SN [!A * B * CI]: acsent combinational_rise, kit combinational_fall (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_SL timing_type of CON->SN [A * !B * !CI]: acsent combinational_fall, kit combinational_rise (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_SL timing_type of CON->SN [A * !B * CI]: acsent combinational_rise, kit combinational_fall (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_SL timing_type of CON->SN [A * B * !CI]: acsent combinational_rise, kit combinational_fall (the kit's group is for the edge that the output cannot make here, because the related port only moves to the value its own stage sets in this state (second review case 3))
FAx1_ASAP7_75t_SL timing group A->SN [default]: acsent none, kit non_unate combinational (acsent writes no default group for a non_unate arc, because OpenSTA writes both senses' defaults into SDF as alike unconditional IOPATH entries (design review DR15))
FAx1_ASAP7_75t_SL timing group B->SN [default]: acsent none, kit non_unate combinational (acsent writes no default group for a non_unate arc, because OpenSTA writes both senses' defaults into SDF as alike unconditional IOPATH entries (design review DR15))
FAx1_ASAP7_75t_SL timing group CI->SN [default]: acsent none, kit non_unate combinational (acsent writes no default group for a non_unate arc, because OpenSTA writes both senses' defaults into SDF as alike unconditional IOPATH entries (design review DR15))
FAx1_ASAP7_75t_SL load on CON in A->SN: acsent tables for equal loads on CON and SN, kit no CON load axis (no Liberty form that OpenSTA applies carries the load on the other output: it reads a related_out_total_output_net_capacitance axis but evaluates it at zero related load (second review case 1); the per-cell JSON gives the delay's change per fF of extra load on it)
FAx1_ASAP7_75t_SL load on CON in B->SN: acsent tables for equal loads on CON and SN, kit no CON load axis (no Liberty form that OpenSTA applies carries the load on the other output: it reads a related_out_total_output_net_capacitance axis but evaluates it at zero related load (second review case 1); the per-cell JSON gives the delay's change per fF of extra load on it)
FAx1_ASAP7_75t_SL load on CON in CI->SN: acsent tables for equal loads on CON and SN, kit no CON load axis (no Liberty form that OpenSTA applies carries the load on the other output: it reads a related_out_total_output_net_capacitance axis but evaluates it at zero related load (second review case 1); the per-cell JSON gives the delay's change per fF of extra load on it)
FAx1_ASAP7_75t_SL timing groups of CON->SN: acsent characterised, not written, kit written (an arc from an output port is characterised into the per-cell JSON and left out of the Liberty, because OpenSTA warns on a timing group whose related pin is an output port (Warning 1212))
BUFx8_ASAP7_75t_SL: functions, pins and timing groups match
INVx1_ASAP7_75t_SL: functions, pins and timing groups match
NAND2xp5_ASAP7_75t_SL: functions, pins and timing groups match
24 cells, findings written under build/findings
PASS: every finding has a known reason

# Expected findings of `pinch-check bjt` on each case, one table a case.
#
#   gds       the PCell case of place.py that is judged, by name
#   netlist   netlists beside this table, read together
#   layout    findings on the layout side, by rule; a rule absent has none
#   netlist_findings
#             findings on the netlist side, by rule
#   both      findings that need the layout and the netlist
#   exit      the exit status where it is 2 (bad input)
#   miss      why the audit's result differs from the table
#
# The kit's LVS extracts no device outside its size filters, so every layout
# device outside the table is also BJT.DROP. A device turned by 90 degrees is
# extracted with we and le exchanged, which is BJT.TURN.

# LIMITS
["npn13G2_le_900n"]
gds = "npn13G2_le_900n"
netlist = ["npn13G2_le_900n.cir"]

["npn13G2_le_910n"]
gds = "npn13G2_le_910n"
netlist = ["npn13G2_le_910n.cir"]
layout = { "BJT.LE" = 1, "BJT.DROP" = 1 }
netlist_findings = { "BJT.LE" = 1 }

["npn13G2_le_890n"]
gds = "npn13G2_le_890n"
netlist = ["npn13G2_le_890n.cir"]
layout = { "BJT.LE" = 1, "BJT.DROP" = 1 }
netlist_findings = { "BJT.LE" = 1 }

["npn13G2L_le_990n"]
gds = "npn13G2L_le_990n"
netlist = ["npn13G2L_le_990n.cir"]
layout = { "BJT.LE" = 1, "BJT.DROP" = 1 }
netlist_findings = { "BJT.LE" = 1 }

["npn13G2L_le_1000n"]
gds = "npn13G2L_le_1000n"
netlist = ["npn13G2L_le_1000n.cir"]

["npn13G2L_le_2500n"]
gds = "npn13G2L_le_2500n"
netlist = ["npn13G2L_le_2500n.cir"]

["npn13G2L_le_2510n"]
gds = "npn13G2L_le_2510n"
netlist = ["npn13G2L_le_2510n.cir"]
layout = { "BJT.LE" = 1, "BJT.DROP" = 1 }
netlist_findings = { "BJT.LE" = 1 }

["npn13G2V_le_990n"]
gds = "npn13G2V_le_990n"
netlist = ["npn13G2V_le_990n.cir"]
layout = { "BJT.LE" = 1, "BJT.DROP" = 1 }
netlist_findings = { "BJT.LE" = 1 }

# Also the case of we at 0.12 um.
["npn13G2V_le_1000n"]
gds = "npn13G2V_le_1000n"
netlist = ["npn13G2V_le_1000n.cir"]

["npn13G2V_le_5000n"]
gds = "npn13G2V_le_5000n"
netlist = ["npn13G2V_le_5000n.cir"]

["npn13G2V_le_5010n"]
gds = "npn13G2V_le_5010n"
netlist = ["npn13G2V_le_5010n.cir"]
layout = { "BJT.LE" = 1, "BJT.DROP" = 1 }
netlist_findings = { "BJT.LE" = 1 }

["npn13G2V_we_70n"]
gds = "npn13G2V_we_70n"
netlist = ["npn13G2V_we_70n.cir"]
layout = { "BJT.WE" = 1, "BJT.DROP" = 1 }
netlist_findings = { "BJT.WE" = 1 }

# PLACEMENT
["turned"]
gds = "turned"
netlist = ["turned.cir"]
layout = { "BJT.TURN" = 1 }

["mirrored"]
gds = "mirrored"
netlist = ["mirrored.cir"]

["emitters_3"]
gds = "emitters_3"
netlist = ["emitters_3.cir"]

# The layout's three emitters given as m=3: the kit's LVS reports a device mismatch.
["emitters_3_as_m"]
gds = "emitters_3"
netlist = ["emitters_3_as_m.cir"]
both = { "BJT.COUNT" = 1 }

["emitters_3_as_ne"]
gds = "emitters_3"
netlist = ["emitters_3_as_ne.cir"]
both = { "BJT.COUNT" = 1 }

["pair_bad_first"]
gds = "pair_bad_first"
netlist = ["pair_bad_first.cir"]
layout = { "BJT.LE" = 1, "BJT.DROP" = 1 }
netlist_findings = { "BJT.LE" = 1 }

["pair_bad_second"]
gds = "pair_bad_second"
netlist = ["pair_bad_second.cir"]
layout = { "BJT.LE" = 1, "BJT.DROP" = 1 }
netlist_findings = { "BJT.LE" = 1 }

# The kit's LVS merges the eight into one device with m=8 unless run with
# --no_simplify; neither is a dropped device.
["parallel_8"]
gds = "parallel_8"
netlist = ["parallel_8.cir"]

["parallel_8_one_long"]
gds = "parallel_8_one_long"
netlist = ["parallel_8_one_long.cir"]
layout = { "BJT.LE" = 1, "BJT.DROP" = 1 }
netlist_findings = { "BJT.LE" = 1 }

# NETLIST FORMS
["area_perimeter"]
netlist = ["area_perimeter.cir"]

["area_disagrees"]
netlist = ["area_disagrees.cir"]
netlist_findings = { "BJT.AREA" = 2 }

["area_no_rectangle"]
netlist = ["area_no_rectangle.cir"]
netlist_findings = { "BJT.AREA" = 1 }

# m of 0, 1.5 and -1, Nx of 0 and NE of 2.5; the last device is clean.
["multiplier"]
netlist = ["multiplier.cir"]
netlist_findings = { "BJT.MULT" = 5 }

["model_case"]
netlist = ["model_case.cir"]

# npn13G3 and npn13G2_5t are no model of BJT Devices; pnpMPA is not judged yet.
["model_unknown"]
netlist = ["model_unknown.cir"]
netlist_findings = { "BJT.MODEL" = 2 }

["units"]
netlist = ["units.cir"]

# One out-of-range device in a subcircuit used twice: two findings, two paths.
["subcircuit_twice"]
netlist = ["subcircuit_twice.cir"]
netlist_findings = { "BJT.LE" = 2 }

# El of 2.51 is out of range; npn13G2v with neither le nor El takes the model card's default.
["simulation_form"]
netlist = ["simulation_form.cir"]
netlist_findings = { "BJT.LE" = 1, "BJT.DEFAULT" = 1 }

["magic_exchanged"]
netlist = ["magic_exchanged.cir"]
netlist_findings = { "BJT.TURN" = 1 }

["continuation"]
netlist = ["continuation.cir"]

# The bipolar elements of a netlist that holds every kind of device.
["other_devices"]
netlist = ["other_devices.cir"]

# Model libraries, a control block and sources, as xschem writes a simulation netlist.
["xschem_simulation"]
netlist = ["xschem_simulation.cir"]

["model_unknown_x"]
netlist = ["model_unknown_x.cir"]
netlist_findings = { "BJT.MODEL" = 3 }

# El of 2.6 um is taken and is past the range; the third device agrees.
["length_twice"]
netlist = ["length_twice.cir"]
netlist_findings = { "BJT.EL" = 2, "BJT.LE" = 1 }

# m on a call, which the kit's LVS reader does not take, whatever its value.
["call_multiplier"]
netlist = ["call_multiplier.cir"]
netlist_findings = { "BJT.MULT" = 3 }

["call_parameter"]
netlist = ["call_parameter.cir"]
netlist_findings = { "BJT.MULT" = 1 }

# m=-1 on the call and le 2.6 um, after a subcircuit defined inside another.
["nested"]
netlist = ["nested.cir"]
netlist_findings = { "BJT.MULT" = 1, "BJT.LE" = 1 }

["global_parameter"]
netlist = ["global_parameter.cir"]
netlist_findings = { "BJT.LE" = 1 }

# Nx of 1e999 and we of 0.
["no_size"]
netlist = ["no_size.cir"]
netlist_findings = { "BJT.MULT" = 1, "BJT.WE" = 1 }

["inline_comment"]
netlist = ["inline_comment.cir"]
netlist_findings = { "BJT.LE" = 1 }

# The 2.6 um device lies after .end, which ngspice does not read.
["after_end"]
netlist = ["after_end.cir"]

["el_on_q"]
netlist = ["el_on_q.cir"]
netlist_findings = { "BJT.DEFAULT" = 1 }

["emitter_limits"]
netlist = ["emitter_limits.cir"]
netlist_findings = { "BJT.NX" = 3 }

["include"]
netlist = ["include_top.cir"]
netlist_findings = { "BJT.LE" = 1 }

# AE alone at 0.063 um2 gives le 0.9 um; at 0.1 um2 le 1.429 um.
["area_alone"]
netlist = ["area_alone.cir"]
netlist_findings = { "BJT.LE" = 1 }

["default_length"]
netlist = ["default_length.cir"]
netlist_findings = { "BJT.DEFAULT" = 1 }

# The kit's extracted netlist, whose npn13G2l line has the device id for a name.
["kit_writer_prefix"]
netlist = ["kit_writer_prefix.cir"]

# LAYOUT DRAWN FROM PCELLS
["npn13G2V_nx_4"]
gds = "npn13G2V_nx_4"

["npn13G2V_nx_5"]
gds = "npn13G2V_nx_5"
layout = { "BJT.NX" = 1 }

["unequal_emitters"]
gds = "unequal_emitters"
layout = { "BJT.EMITTERS" = 1 }

# nSD.block removed from an npn13G2: the emitter fits no model.
["unclassified"]
gds = "unclassified"
layout = { "BJT.MODEL" = 1 }

["stray_emitter"]
gds = "stray_emitter"
layout = { "BJT.REGION" = 1 }

# A netlist in the one-line syntax of BJT Devices has no circuit of the cell's name.
["top_not_circuit"]
gds = "npn13G2_le_900n"
netlist = ["one_line.cir"]
not_run = ["BJT.COUNT"]

# The cell is called by a test bench; BJT.COUNT judges it all the same.
["testbench"]
gds = "emitters_3"
netlist = ["testbench.cir"]
both = { "BJT.COUNT" = 1 }

# m on the call: the kit's LVS reads one device of one emitter.
["call_m_layout"]
gds = "report_nx2_m2"
netlist = ["call_m_layout.cir"]
netlist_findings = { "BJT.MULT" = 1 }

# USER REPORTS
# The symbol's m=@Nx against a layout of four emitters; the kit extracts the
# device at le 2.5u here.
["report_npn13G2L_nx4"]
gds = "report_npn13G2L_nx4"
netlist = ["report_npn13G2L_nx4.cir"]
both = { "BJT.COUNT" = 1 }

["report_turned_nx2"]
gds = "report_turned_nx2"
netlist = ["report_turned_nx2.cir"]
layout = { "BJT.TURN" = 1 }
both = { "BJT.COUNT" = 1 }

["report_nx2_m2"]
gds = "report_nx2_m2"
netlist = ["report_nx2_m2.cir"]
both = { "BJT.COUNT" = 1 }

# BAD INPUT
["netlist_missing"]
netlist = ["absent.cir"]
exit = 2

["netlist_empty"]
netlist = ["empty.cir"]
exit = 2

["netlist_garbled"]
netlist = ["garbled.cir"]
exit = 2

["expression_unknown"]
netlist = ["expression_unknown.cir"]
exit = 2


["include_garbled"]
netlist = ["include_garbled.cir"]
exit = 2

["include_missing"]
netlist = ["include_missing.cir"]
exit = 2

["netlist_comments_only"]
netlist = ["comments_only.cir"]
exit = 2

["same_circuit_twice"]
gds = "npn13G2_le_900n"
netlist = ["npn13G2_le_900n.cir", "same_circuit_twice.cir"]
exit = 2

["name_unknown"]
netlist = ["name_unknown.cir"]
exit = 2

["name_twice"]
netlist = ["name_twice.cir"]
exit = 2

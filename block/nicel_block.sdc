# nicel_block timing constraints. Times in ps: block/sta.tcl stops if the first Liberty's
# time unit is not 1ps. Clock 7.7 GHz (130 ps) on the true clock pin CK (10 GHz failed
# setup by 13 ps at the slow corner: half-period CK->Q + output buffer + 20 ps output delay); differential pairs
# are timed on the true pin only (the Liberty puts arcs on the true pin of each pair).
create_clock -name ck -period 130 [get_ports CK]
set_clock_transition 10 [get_clocks ck]
# data at collector level from the driving stage, valid 20 ps after the clock edge
set_input_delay  20 -clock ck [get_ports {DIN DINN}]
# outputs captured by a downstream stage with 20 ps setup
set_output_delay 20 -clock ck [get_ports {Q0 Q0N Q1 Q1N}]
set_input_transition 10 [get_ports {DIN DINN CKN}]
set_load 0.010 [get_ports {Q0 Q0N Q1 Q1N}]

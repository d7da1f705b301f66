Deck composition case
.include tests/cases/deck/part.spice
xbuf a 0 0 vdd vdd y sky130_fd_sc_hd__buf_1
.end

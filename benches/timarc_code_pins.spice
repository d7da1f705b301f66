* Timarc code pins read at 6.99 us, after the first code, for the control blocks of the power decks
* In the replay with the phase driver's blanking clock held, the pins still showed the old code at
* 6.95 us, just ahead of a clock edge, and the new one at 6.99 us (power, tt).
meas tran code_bit9 find v(code9) at=6.99u
meas tran code_bit8 find v(code8) at=6.99u
meas tran code_bit7 find v(code7) at=6.99u
meas tran code_bit6 find v(code6) at=6.99u
meas tran code_bit5 find v(code5) at=6.99u
meas tran code_bit4 find v(code4) at=6.99u
meas tran code_bit3 find v(code3) at=6.99u
meas tran code_bit2 find v(code2) at=6.99u
meas tran code_bit1 find v(code1) at=6.99u
meas tran code_bit0 find v(code0) at=6.99u

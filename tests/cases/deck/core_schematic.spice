* The cells of bench convert
* timarc_mdac_core
.subckt timarc_mdac_core xp xn outp outn
xota xp xn outp outn timarc_ota
.ends

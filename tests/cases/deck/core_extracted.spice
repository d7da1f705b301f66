* The cells of bench convert
* timarc_mdac_core, extracted by Magic
.subckt timarc_mdac_core xp xn outp outn
c1 xota_cmfb 0 1f
.ends timarc_mdac_core

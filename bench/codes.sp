* trimmed codes, written by bench/gen_codes.py from bench/codes.csv, do not edit
* a corner's own params override these defaults, which tell the three locked corners by their supply
.param trimmed_tc = {vdd < 1.7 ? 14 : (vdd > 1.9 ? 19 : 17)}
.param trimmed_r1 = {vdd < 1.7 ? 5 : (vdd > 1.9 ? 26 : 18)}

* trimmed codes, written by bench/gen_codes.py from bench/codes.csv (the model's codes), do not edit
* a corner's own params override these defaults, which tell the three locked corners by their supply
.param trimmed_tc = {vdd < 1.7 ? 16 : (vdd > 1.9 ? 19 : 18)}
.param trimmed_r1 = {vdd < 1.7 ? 7 : (vdd > 1.9 ? 26 : 19)}

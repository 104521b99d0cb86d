* test
.subckt dac_array SUM TOP
XC0 TOP BOT0 cap_cmim w=14.33u l=14.33u ; unit
XC1 TOP BOT1 cap_cmim w=14.33u
+ l=14.33u
XC2 TOP BOT1 cap_cmim w=14.33u l=14.33u
R1 BOT0 VSS 1k
.ends dac_array

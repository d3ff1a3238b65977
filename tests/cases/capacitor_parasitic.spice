.subckt cmim_2x2_w10 TOP BOT
XC1 TOP BOT cap_cmim w=10u l=10u
XC2 TOP BOT cap_cmim w=10u l=10u
XC3 TOP BOT cap_cmim w=10u l=10u
XC4 TOP BOT cap_cmim w=10u l=10u
CP TOP BOT 6.064f
.ends cmim_2x2_w10

.subckt cmim_3x4_w7 TOP BOT
XC1 TOP BOT cap_cmim w=7u l=7u
XC2 TOP BOT cap_cmim w=7u l=7u
XC3 TOP BOT cap_cmim w=7u l=7u
XC4 TOP BOT cap_cmim w=7u l=7u
XC5 TOP BOT cap_cmim w=7u l=7u
XC6 TOP BOT cap_cmim w=7u l=7u
XC7 TOP BOT cap_cmim w=7u l=7u
XC8 TOP BOT cap_cmim w=7u l=7u
XC9 TOP BOT cap_cmim w=7u l=7u
XC10 TOP BOT cap_cmim w=7u l=7u
XC11 TOP BOT cap_cmim w=7u l=7u
XC12 TOP BOT cap_cmim w=7u l=7u
CP TOP BOT 8.9544f
.ends cmim_3x4_w7

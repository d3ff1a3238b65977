* Subtractor, candidate sizes of the compact block: I1 enters OUT, the N mirror takes N I2 = I2 / 2 from it, and
* I_OUT = I1 - N I2 flows into the diode MD. MD's source is brought out as
* SOUT, tied to VSS in the block, so that a testbench can read I_OUT.
.subckt subtractor I2 OUT VSS SOUT

* N MIRROR, N = 1/2: REFERENCE OF FOUR FINGERS ON I2, OUTPUT OF TWO ON OUT
XMA I2 I2 VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XMB OUT I2 VSS VSS sg13_lv_nmos w=4u l=2u ng=2

* I_OUT DIODE, AT THE MIRROR'S CURRENT DENSITY SO THAT ITS DRAIN SITS AT THE
* REFERENCE'S VOLTAGE
XMD OUT OUT SOUT VSS sg13_lv_nmos w=2.6u l=2u ng=1
.ends subtractor

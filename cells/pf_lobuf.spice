* ----------------------------------------------------------------------------
* pf_lobuf.spice   LO inverter chains gated by power-down
* ----------------------------------------------------------------------------

.subckt pf_lobuf LOP LON PD SWP SWN VDDLO VSS

* The layout contacts each gate at one end only, so a finger's poly RC (a third
* of its gate resistance times its gate capacitance) grows with its width
* squared. With the RF model's gate sheet resistance (20 ohm/sq PMOS, 3 ohm/sq
* NMOS) every switching finger stays under 2 ps against the 30 ps LO edges. A
* 6 um PMOS finger would already reach 4 ps.

* ----------------------------------------------------------------------------
* SWP chain, from LON
* ----------------------------------------------------------------------------

* gate NOR
XMP1A  p_mid   PD    VDDLO  VDDLO  sg13_lv_pmos w=8u   l=0.13u ng=1  $ static, one finger, twice the single width
XMP1B  p_nor   LON   p_mid  VDDLO  sg13_lv_pmos w=8u   l=0.13u ng=2  $ input next to the output, gate RC 1.8 ps
XMN1A  p_nor   LON   VSS    VSS    sg13_lv_nmos w=2u   l=0.13u ng=1  $ sets the duty cycle, 1.5u gives +3 %
XMN1B  p_nor   PD    VSS    VSS    sg13_lv_nmos w=1u   l=0.13u ng=1  $ static hold only

* middle inverter
XMP2   p_inv   p_nor VDDLO  VDDLO  sg13_lv_pmos w=7u   l=0.13u ng=2  $ fanout of about 3, gate RC 1.4 ps
XMN2   p_inv   p_nor VSS    VSS    sg13_lv_nmos w=3.5u l=0.13u ng=1  $ fanout of about 3, gate RC 0.2 ps

* driver
XMP3   SWP     p_inv VDDLO  VDDLO  sg13_lv_pmos w=24u  l=0.13u ng=6  $ gate RC 1.8 ps
XMN3   SWP     p_inv VSS    VSS    sg13_lv_nmos w=10u  l=0.13u ng=2  $ gate RC 0.4 ps, and the shared drain rises 2 ps faster than one finger

* ----------------------------------------------------------------------------
* SWN chain, from LOP
* ----------------------------------------------------------------------------

* gate NOR
XMP4A  n_mid   PD    VDDLO  VDDLO  sg13_lv_pmos w=8u   l=0.13u ng=1  $ matches XMP1A
XMP4B  n_nor   LOP   n_mid  VDDLO  sg13_lv_pmos w=8u   l=0.13u ng=2  $ matches XMP1B
XMN4A  n_nor   LOP   VSS    VSS    sg13_lv_nmos w=2u   l=0.13u ng=1  $ matches XMN1A
XMN4B  n_nor   PD    VSS    VSS    sg13_lv_nmos w=1u   l=0.13u ng=1  $ matches XMN1B

* middle inverter
XMP5   n_inv   n_nor VDDLO  VDDLO  sg13_lv_pmos w=7u   l=0.13u ng=2  $ matches XMP2
XMN5   n_inv   n_nor VSS    VSS    sg13_lv_nmos w=3.5u l=0.13u ng=1  $ matches XMN2

* driver
XMP6   SWN     n_inv VDDLO  VDDLO  sg13_lv_pmos w=24u  l=0.13u ng=6  $ matches XMP3
XMN6   SWN     n_inv VSS    VSS    sg13_lv_nmos w=10u  l=0.13u ng=2  $ matches XMN3

.ends pf_lobuf

* ----------------------------------------------------------------------------
* pf_lobuf.spice   LO inverter chains gated by power-down
* ----------------------------------------------------------------------------

.subckt pf_lobuf LOP LON PD SWP SWN VDDLO VSS

* ----------------------------------------------------------------------------
* SWP chain, from LON
* ----------------------------------------------------------------------------

* gate NOR
XMP1A  p_mid   PD    VDDLO  VDDLO  sg13_lv_pmos w=8u   l=0.13u ng=4  $ twice the single width, stacked
XMP1B  p_nor   LON   p_mid  VDDLO  sg13_lv_pmos w=8u   l=0.13u ng=4  $ input next to the output for speed
XMN1A  p_nor   LON   VSS    VSS    sg13_lv_nmos w=2u   l=0.13u ng=1  $ sets the duty cycle, 1.5u gives +3 %
XMN1B  p_nor   PD    VSS    VSS    sg13_lv_nmos w=1u   l=0.13u ng=1  $ static hold only

* middle inverter
XMP2   p_inv   p_nor VDDLO  VDDLO  sg13_lv_pmos w=7u   l=0.13u ng=4  $ fanout of about 3 into the driver
XMN2   p_inv   p_nor VSS    VSS    sg13_lv_nmos w=3.5u l=0.13u ng=2  $ fanout of about 3 into the driver

* driver
XMP3   SWP     p_inv VDDLO  VDDLO  sg13_lv_pmos w=24u  l=0.13u ng=12 $ 33 ps rise at tt into two switches and wire
XMN3   SWP     p_inv VSS    VSS    sg13_lv_nmos w=10u  l=0.13u ng=5  $ fall slightly slower than rise, for overlap

* ----------------------------------------------------------------------------
* SWN chain, from LOP
* ----------------------------------------------------------------------------

* gate NOR
XMP4A  n_mid   PD    VDDLO  VDDLO  sg13_lv_pmos w=8u   l=0.13u ng=4  $ matches XMP1A
XMP4B  n_nor   LOP   n_mid  VDDLO  sg13_lv_pmos w=8u   l=0.13u ng=4  $ matches XMP1B
XMN4A  n_nor   LOP   VSS    VSS    sg13_lv_nmos w=2u   l=0.13u ng=1  $ matches XMN1A
XMN4B  n_nor   PD    VSS    VSS    sg13_lv_nmos w=1u   l=0.13u ng=1  $ matches XMN1B

* middle inverter
XMP5   n_inv   n_nor VDDLO  VDDLO  sg13_lv_pmos w=7u   l=0.13u ng=4  $ matches XMP2
XMN5   n_inv   n_nor VSS    VSS    sg13_lv_nmos w=3.5u l=0.13u ng=2  $ matches XMN2

* driver
XMP6   SWN     n_inv VDDLO  VDDLO  sg13_lv_pmos w=24u  l=0.13u ng=12 $ matches XMP3
XMN6   SWN     n_inv VSS    VSS    sg13_lv_nmos w=10u  l=0.13u ng=5  $ matches XMN3

* ----------------------------------------------------------------------------
* Wire estimate
* ----------------------------------------------------------------------------

Cw1  p_nor  VSS  2f
Cw2  p_inv  VSS  2f
Cw3  n_nor  VSS  2f
Cw4  n_inv  VSS  2f
Cw5  PD     VSS  5f
Cw6  LOP    VSS  5f
Cw7  LON    VSS  5f

.ends pf_lobuf

* ----------------------------------------------------------------------------
* pf_div23.spice   TSPC 2/3 divider cell with power-down
* ----------------------------------------------------------------------------

.subckt pf_div23 CKIN MODIN P PD CKOUT MODOUT VDDD VSS

* Both flip-flops are TSPC with one inverting gate in the first stage, so each
* stores that gate's value at the rising edge of clk.
* q floats while clk is low, so it drives only its own gate and the CKOUT
* inverter. A clock gate hung on q coupled it up to 0.4 V, and the chain
* counted 124 for 122 near 3.2 GHz at ss_cold.
* The next cell is clocked by CKOUT rising, so MODIN has two input periods to
* return.
* In power-down clk rests low, and q and MODOUT get pull-downs because they
* would float. CKOUT then rests high.

* ----------------------------------------------------------------------------
* Clock gate, clk = CKIN and not PD
* ----------------------------------------------------------------------------
XMKP   ck_b    CKIN    VDDD   VDDD  sg13_lv_pmos w=2u   l=0.13u ng=1  $ light load on the previous cell and the VCO buffer
XMKN   ck_b    CKIN    VSS    VSS   sg13_lv_nmos w=1u   l=0.13u ng=1
XMCP1  c_mid   PD      VDDD   VDDD  sg13_lv_pmos w=4u   l=0.13u ng=1  $ static, wide so the stack rises fast
XMCP2  clk     ck_b    c_mid  VDDD  sg13_lv_pmos w=4u   l=0.13u ng=1  $ eight clocked gates
XMCN1  clk     ck_b    VSS    VSS   sg13_lv_nmos w=2u   l=0.13u ng=1
XMCN2  clk     PD      VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static hold only

* ----------------------------------------------------------------------------
* Prescaler, q+ = not (q or MODOUT and P)
* ----------------------------------------------------------------------------
* first stage
XMQP1  q_a     q       VDDD   VDDD  sg13_lv_pmos w=1.5u l=0.13u ng=1  $ three in series, rises within the low phase
XMQP2  q_b     MODOUT  q_a    VDDD  sg13_lv_pmos w=2u   l=0.13u ng=1  $ either one alone carries the pull-up
XMQP3  q_b     P       q_a    VDDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XMQP4  q_x     clk     q_b    VDDD  sg13_lv_pmos w=1.5u l=0.13u ng=1  $ next to q_x, so no internal node shares charge with it
XMQN1  q_x     q       VSS    VSS   sg13_lv_nmos w=0.7u l=0.13u ng=1
XMQN2  q_x     MODOUT  q_c    VSS   sg13_lv_nmos w=0.7u l=0.13u ng=1
XMQN3  q_c     P       VSS    VSS   sg13_lv_nmos w=0.7u l=0.13u ng=1

* precharged stage
XMQP5  q_y     clk     VDDD   VDDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMQN4  q_y     q_x     q_d    VSS   sg13_lv_nmos w=2u   l=0.13u ng=1  $ q must rise within the high phase
XMQN5  q_d     clk     VSS    VSS   sg13_lv_nmos w=2u   l=0.13u ng=1

* output stage
XMQP6  q       q_y     VDDD   VDDD  sg13_lv_pmos w=2.5u l=0.13u ng=1
XMQN6  q       clk     q_e    VSS   sg13_lv_nmos w=1.5u l=0.13u ng=1
XMQN7  q_e     q_y     VSS    VSS   sg13_lv_nmos w=1.5u l=0.13u ng=1
XMQN8  q       PD      VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1  $ power-down hold only

* output
XMOP   CKOUT   q       VDDD   VDDD  sg13_lv_pmos w=2u   l=0.13u ng=1  $ static, drives the next cell and the end-of-cycle gate
XMON   CKOUT   q       VSS    VSS   sg13_lv_nmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* End of cycle, MODOUT+ = MODIN and q
* ----------------------------------------------------------------------------
XMIP   modin_b MODIN   VDDD   VDDD  sg13_lv_pmos w=0.3u l=0.13u ng=1  $ MODIN has two input periods of slack
XMIN   modin_b MODIN   VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1

* first stage
* m_x must be high before clk rises and must stay high until m_y has fallen,
* because CKOUT rises two gates after that edge and pulls m_x down. The wide
* pull-up and the strong precharged stage win both races.
XMMP1  m_a     modin_b VDDD   VDDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XMMP2  m_b     CKOUT   m_a    VDDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XMMP3  m_x     clk     m_b    VDDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XMMN1  m_x     modin_b VSS    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1
XMMN2  m_x     CKOUT   VSS    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1

* precharged stage
XMMP4  m_y     clk     VDDD   VDDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMMN3  m_y     m_x     m_d    VSS   sg13_lv_nmos w=1.5u l=0.13u ng=1
XMMN4  m_d     clk     VSS    VSS   sg13_lv_nmos w=1.5u l=0.13u ng=1

* output stage
XMMP5  MODOUT  m_y     VDDD   VDDD  sg13_lv_pmos w=1u   l=0.13u ng=1  $ light load, own gate and the previous cell's inverter
XMMN5  MODOUT  clk     m_e    VSS   sg13_lv_nmos w=1u   l=0.13u ng=1
XMMN6  m_e     m_y     VSS    VSS   sg13_lv_nmos w=1u   l=0.13u ng=1
XMMN7  MODOUT  PD      VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1  $ power-down hold only

.ends pf_div23

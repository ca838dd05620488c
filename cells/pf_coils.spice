* ----------------------------------------------------------------------------
* pf_coils.spice   Lumped gate coil, degeneration coil and balun
* ----------------------------------------------------------------------------
* Series R and L, each R set for its Q at 2.44 GHz. The coils stay outside
* the drawn core, so this model is included by the levels above it.

.subckt pf_coils RFIN LG LS DRN VDDLNA SECP SECN CT VSS
.param omega = {2*3.14159265*2.44e9}
.param lgate = 10n    qgate = 10
.param ldeg  = 0.6n   qdeg  = 10
.param lpri  = 3n     lhalf = 1.5n  qbal = 8
.param khalf = 0.645  ksec  = 0.7

* gate coil
Lgate   RFIN    ngate   {lgate}
Rgate   ngate   LG      {omega*lgate/qgate}

* degeneration coil
Ldeg    LS      ndeg    {ldeg}
Rdeg    ndeg    VSS     {omega*ldeg/qdeg}

* balun primary
Lpri    DRN     npri    {lpri}
Rpri    npri    VDDLNA  {omega*lpri/qbal}

* balun secondary, two series-aiding halves
* each half's R counts its mutual share, so the whole secondary has Q 8
Lsecp   SECP    nsecp   {lhalf}
Rsecp   nsecp   CT      {omega*lhalf*(1+ksec)/qbal}
Lsecn   CT      nsecn   {lhalf}
Rsecn   nsecn   SECN    {omega*lhalf*(1+ksec)/qbal}

* coupling
* 0.645 to each half with 0.7 between halves gives 0.70 to the whole secondary
Kpp     Lpri    Lsecp   {khalf}
Kpn     Lpri    Lsecn   {khalf}
Knn     Lsecp   Lsecn   {ksec}
.ends pf_coils

# ------------------------------------------------------------------------------
# vco_bias.tcl: slow bias of the core, filters and precharge switches
# ------------------------------------------------------------------------------
block vco_bias {VDD VSS IREF NBIAS TG GN1 GN2 VG1 VG2 BIAS_EN BIAS_EN_B PRE PRE_B BIAS_OK}

group "reference"
dev RNB   rppd         {P IREF M NBIAS}                {w=1u l=3.4u body=VSS} "closes the reference diode; carries no DC current, isolates the reference from gate kicks"

group "NMOS pair gate bias"
dev RG1   rppd         {P VBF M GN1}                   {w=0.5u l=19.4u body=VSS} "10 kohm: its thermal noise reaches both gates in common mode, 4kTR/4 a gate at 1 MHz; 40 uS differential load, 13 ns gate settling"
dev RG2   rppd         {P VBF M GN2}                   {w=0.5u l=19.4u body=VSS} "matched to RG1"

group "varactor gate bias"
dev RB1   rppd         {P VB M VG1}                    {w=0.5u l=1923u body=VSS} "1 Mohm, so its FM noise stays below the budget; VB centres the smeared C-V knee near 0.6 V of VCTRL"
dev RB2   rppd         {P VB M VG2}                    {w=0.5u l=1923u body=VSS} "matched to RB1"
dev RSB1  rppd         {P VG1 M VSB1}                  {w=1u l=1.87u body=VSS} "0.5 kohm in series with SB1: with the follower about 10 ns settling of 8.7 pF, so the gate catches the tank's common-mode fall before READY; 1.4 mS at the gate while closed"
dev SB1   sg13_lv_nmos {D VSB1 G PRE S VB B VSS}       {w=12u l=0.13u ng=4}   "precharge bypass of RB1; 60 ohm, a tenth of RSB1, so the swing does not rectify through it"
dev RSB2  rppd         {P VG2 M VSB2}                  {w=1u l=1.87u body=VSS} "matched to RSB1"
dev SB2   sg13_lv_nmos {D VSB2 G PRE S VB B VSS}       {w=12u l=0.13u ng=4}   "matched to SB1"
dev MVB   sg13_lv_nmos {D VDH G NBIAS S VB B VSS}      {w=48u l=0.5u ng=8}    "follower at 1/6 of the reference density: VB = V(NBIAS) - Vgs, 0.16 V typical, 0.14 to 0.18 V over corners, 0.02 V/V of the supply; eight 6 um fingers at 80 uA, so its 2 mS settles the 17 pF of both varactor gates in 8 ns"
dev MVS   sg13_lv_nmos {D VB G TG S VSS B VSS}         {w=8u l=1u ng=8}       "80 uA follower sink from the switched tail gate, off in power-down; MTAIL's length, so it tracks the tail's gate voltage"
dev MVH   sg13_lv_pmos {D VDH G BIAS_EN_B S VDD B VDD} {w=2u l=0.13u ng=1}    "opens the follower's drain in power-down, so MVOFF draws no current; narrow for low leakage, about 50 mV across it at 80 uA"
dev MVOFF sg13_lv_nmos {D VB G BIAS_EN_B S VSS B VSS}  {w=0.5u l=0.13u ng=1}  "VB to VSS in power-down, so the precharge raises the varactor gates with the follower's source current instead of lowering them with its sink"

group "tail gate filter and switches"
dev RF    rppd         {P NBIAS M CFN}                 {w=0.5u l=1923u body=VSS} "1 Mohm, so the tail gates' leakage (0.8 nA at 27 C, 1.5 nA at ff, 85 C) drops under 1 mV across it; with CF a 5.6 kHz corner"
dev CF    cap_cmim     {c0 CFN c1 VSS}                 {w=137u l=137u}        "28 pF: R x CF^2 as with 2 Mohm and 20 pF, so the filter's own noise at 1 MHz is unchanged; holds the bias in power-down"
dev SFN   sg13_lv_nmos {D NBIAS G PRE S CFN B VSS}     {w=6u l=0.13u ng=3}    "precharge bypass of RF, NMOS half; 8 ns settling of CF"
dev SFP   sg13_lv_pmos {D NBIAS G PRE_B S CFN B VDD}   {w=12u l=0.13u ng=6}   "PMOS half, since neither half alone conducts near NBIAS at slow"
dev SEN   sg13_lv_nmos {D CFN G BIAS_EN S TG B VSS}    {w=120u l=0.13u ng=60} "connects CF to the tail gate while running; its channel noise reaches the tail gate unfiltered, and at ss, 1.14 V, -20 C it barely turns on, so it is wide"
dev SEP   sg13_lv_pmos {D CFN G BIAS_EN_B S TG B VDD}  {w=4u l=0.13u ng=1}    "PMOS half of the enable switch"
dev SPD   sg13_lv_nmos {D TG G BIAS_EN_B S VSS B VSS}  {w=1u l=0.13u ng=1}    "tail gate to VSS in power-down, CF keeps its charge"

group "gate bias replica"
dev MRS   sg13_lv_nmos {D RP G TG S VSS B VSS}         {w=30u l=1u ng=6}      "300 uA from the switched tail gate, off in power-down; MTAIL's length and 5 um fingers, so it tracks the tail's gate voltage"
dev MPD   sg13_lv_pmos {D RP G RP S VDD B VDD}         {w=320u l=1u ng=80}    "PMOS mirror input, matched to MPM"
dev MPM   sg13_lv_pmos {D VBN G RP S VDD B VDD}        {w=320u l=1u ng=80}    "sources 300 uA into the replica; near weak inversion, so it stays saturated with 0.14 V across it at ss, 1.14 V, -20 C"
dev MPOFF sg13_lv_pmos {D RP G BIAS_EN S VDD B VDD}    {w=0.5u l=0.13u ng=1}  "holds the PMOS mirror off in power-down"
dev MBOFF sg13_lv_nmos {D VBN G BIAS_EN_B S VSS B VSS} {w=0.5u l=0.13u ng=1}  "VBN to VSS in power-down"
dev MNR   sg13_lv_nmos {D VBN G VBN S VX B VSS}        {w=10u l=0.13u ng=10}  "ten pair fingers of 1 um at 2.5 times the pair's current density: VBN = Vgs + VX, so the tail sits 75 mV above VX; 300 uA charges VBF's 7.1 pF within the wake budget"
dev RX    rppd         {P VX M VSS}                    {w=5u l=15u body=VSS}  "790 ohm: VX 0.23 V, the tail at Vdsat + 115 mV at ss, 1.14 V, -20 C"

group "gate bias filter"
dev RVF   rppd         {P VBN M VBF}                   {w=0.5u l=2885u body=VSS} "1.5 Mohm with CVF: 27 kHz corner for the replica's flicker noise; R x CVF^2 keeps its own noise 13 dB under the RG term"
dev CVF   cap_cmim     {c0 VBF c1 VSS}                 {w=51.6u l=51.6u}      "4 pF; with the NMOS gates and Cn 7.1 pF, which the 300 uA replica charges within 30 ns at wake"
dev SVN   sg13_lv_nmos {D VBN G PRE S VBF B VSS}       {w=2u l=0.13u ng=1}    "precharge bypass of RVF, NMOS half; no swing at VBF, so no series resistor; off near 0.9 V"
dev SVP   sg13_lv_pmos {D VBN G PRE_B S VBF B VDD}     {w=8u l=0.13u ng=2}    "PMOS half, the one that conducts at VBN's 0.85 to 0.95 V: 7.1 pF settles through it in a few ns"
dev MFOFF sg13_lv_nmos {D VBF G BIAS_EN_B S VSS B VSS} {w=0.5u l=0.13u ng=1}  "VBF and the NMOS pair gates to VSS in power-down, so the pair stacks off on the tail and cuts its leakage"

group "bias settled flag"
dev MCT   sg13_lv_nmos {D CT G TG S VSS B VSS}         {w=1u l=1u ng=1}       "10 uA comparator tail from the switched tail gate, off in power-down"
dev MC1   sg13_lv_nmos {D CO G VBF S CT B VSS}         {w=10u l=1u ng=2}      "VBF side at 1.25 times MC2's width: in weak inversion the trip sits n Ut ln 1.25, 7 to 10 mV, below VBN, wider than VBF's 0.1 to 1 mV running offset, so the flag never drops once PRE opens"
dev MC2   sg13_lv_nmos {D CD G VBN S CT B VSS}         {w=8u l=1u ng=2}       "VBN side; 8 um2 a side keeps the offset's sigma near 2 mV"
dev MCP1  sg13_lv_pmos {D CD G CD S VDD B VDD}         {w=2u l=1u ng=1}       "mirror input"
dev MCP2  sg13_lv_pmos {D CO G CD S VDD B VDD}         {w=2u l=1u ng=1}       "mirror output: CO falls once VBF has caught up with VBN"
dev MCK   sg13_lv_pmos {D CO G VSS S VDD B VDD}        {w=0.15u l=10u ng=1}   "keeper: holds CO high, not settled, while the comparator has no current"
dev XBOK  sg13g2_nor2_1 {A CO B BIAS_EN_B Y BIAS_OK VDD VDD VSS VSS} {}     "BIAS_OK low at once in power-down, high once VBF is within the trip of VBN"

group "estimated wiring"
dev CWG1  capa         {p GN1 m VSS}                   {value=5f}             "estimated gate wiring to the core"
dev CWG2  capa         {p GN2 m VSS}                   {value=5f}             "estimated gate wiring to the core"
dev CWV1  capa         {p VG1 m VSS}                   {value=10f}            "estimated varactor gate wiring to the core"
dev CWV2  capa         {p VG2 m VSS}                   {value=10f}            "estimated varactor gate wiring to the core"

# ------------------------------------------------------------------------------
# vco_buf.tcl: AC-coupled source-coupled output buffer
# ------------------------------------------------------------------------------
block vco_buf {VDD VSS TANKP TANKN OUTP OUTN NBIAS BIAS_EN BIAS_EN_B}

group "tail and its enable"
dev MSWN  sg13_lv_nmos {D NBIAS G BIAS_EN S TAILG B VSS}       {w=4u l=0.13u ng=2}  "pass half of the tail gate switch, carries no DC current"
dev MSWP  sg13_lv_pmos {D NBIAS G BIAS_EN_B S TAILG B VDD}     {w=8u l=0.13u ng=2}  "PMOS half, since neither half alone conducts near NBIAS at slow, 1.14 V"
dev MOFF  sg13_lv_nmos {D TAILG G BIAS_EN_B S VSS B VSS}       {w=1u l=0.13u ng=1}  "tail gate to VSS in power-down"
dev MTAIL sg13_lv_nmos {D TAIL G TAILG S VSS B VSS}            {w=240u l=1u ng=48}  "2.2 mA: MREF's length and 5 um fingers, 9% wider than MREF's 10 uA per um since the tail node sits at 0.25 V, not at MREF's 0.48 V"

group "input pair and loads"
dev MINP  sg13_lv_nmos {D OUTN G GP S TAIL B VSS}              {w=40u l=0.13u ng=8} "switches fully at 0.5 V peak differential on the tank"
dev MINN  sg13_lv_nmos {D OUTP G GN S TAIL B VSS}              {w=40u l=0.13u ng=8} "matched to MINP"
dev RLP   rppd         {P VDD M OUTP}                          {w=3u l=4.5u body=VSS} "I x RL about 0.86 V typical, so 0.76 V or more at every corner"
dev RLN   rppd         {P VDD M OUTN}                          {w=3u l=4.5u body=VSS} "matched to RLP, and the detector's RT has the same width"

group "input coupling"
dev CCP   cap_cmim     {c0 TANKP c1 GP}                        {w=14u l=14u}    "290 fF, so about 80% of the tank swing reaches the gate"
dev CCN   cap_cmim     {c0 TANKN c1 GN}                        {w=14u l=14u}    "matched to CCP"
dev RBP   rppd         {P VBG M GP}                            {w=0.5u l=80u body=VSS} "40 kohm: 12 uS differential load on the tank, 10 ns bias settling"
dev RBN   rppd         {P VBG M GN}                            {w=0.5u l=80u body=VSS} "matched to RBP"

group "gate bias replica"
dev MRSK  sg13_lv_nmos {D PBG G TAILG S SKS B VSS}             {w=5.7u l=1u ng=1}   "55 uA from the switched tail gate at MREF's length, off in power-down"
dev MSKS  sg13_lv_nmos {D SKS G BIAS_EN S VSS B VSS}           {w=8u l=0.13u ng=2}  "stacks MRSK in power-down; 4 mV under MRSK's source at 55 uA, 3% of its current"
dev MPD   sg13_lv_pmos {D PBG G PBG S VDD B VDD}               {w=4u l=0.5u ng=1}   "PMOS mirror input"
dev MPS   sg13_lv_pmos {D VBG G PBG S VDD B VDD}               {w=4u l=0.5u ng=1}   "sources 55 uA into the replica"
dev MPOFF sg13_lv_pmos {D PBG G BIAS_EN S VDD B VDD}           {w=0.5u l=0.13u ng=1} "holds the PMOS mirror off in power-down"
dev MRD   sg13_lv_nmos {D VBG G VBG S VX B VSS}                {w=2u l=0.13u ng=1}  "pair device at 1/20 width and 1/20 current: VBG = Vgs + VX"
dev RX    rppd         {P VX M VSS}                            {w=0.5u l=8.7u body=VSS} "4.5 kohm: VX about 0.25 V, the tail's drain voltage at balance"
dev MVOFF sg13_lv_nmos {D VBG G BIAS_EN_B S VSS B VSS}         {w=0.5u l=0.13u ng=1} "pair gates to VSS in power-down, a third of the pair's leakage"
dev CVB   cap_cmim     {c0 VBG c1 VSS}                         {w=10u l=10u}        "150 fF, keeps the common-mode kick of the gates off VBG"

group "estimated wiring"
dev CWTP  capa         {p TANKP m VSS}                         {value=20f}          "estimated tank wiring from the core to the buffer and the inductor pins"
dev CWTN  capa         {p TANKN m VSS}                         {value=20f}          "estimated tank wiring from the core to the buffer and the inductor pins"
dev CWOP  capa         {p OUTP m VSS}                          {value=10f}          "estimated output wiring to divider and detector"
dev CWON  capa         {p OUTN m VSS}                          {value=10f}          "estimated output wiring to divider and detector"
dev CWGP  capa         {p GP m VSS}                            {value=5f}           "estimated gate wiring"
dev CWGN  capa         {p GN m VSS}                            {value=5f}           "estimated gate wiring"

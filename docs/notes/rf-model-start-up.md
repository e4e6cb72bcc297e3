# Start-up margin lost on the kit's RF MOS model

## Cause
The first circuit simulated the pairs and varactors with the kit's default MOS model, which has no gate
resistance, no body resistance and a quasi-static channel, so a large MOS varactor at 2.44 GHz looked almost
lossless and a stated 0.52 ohm stood in for its series loss. With the kit's RF model (rfmode=1) and the devices
split into the units that the layout draws (36 varactor units of 10 fingers a side, pairs of 8 and 6 units), the gm
bench read 2.02 at slow, 85 C, against the specification's 2 and the 2.5 aimed at. The bench had also judged every
control point at 2.44 GHz. Read where the tank resonates, VCTRL 0.6 V sat at 2.28 GHz small signal, where the
inductor's loss is 3.0 mS rather than 2.6. The loss at that point was 4.76 mS: 3.0 from the inductor, about 0.85
from the pairs' output conductance (the NMOS pair has only 0.25 V across it), about 0.6 from the varactors' RF
loss and the rest from the buffer and the bias network.

## Fix
The core current went from 2.0 to 3.0 mA (MTAIL 1:30 from MREF), with the pairs widened in proportion: PMOS 6
units of 32 um a side, NMOS 5 units of 28 um. The varactor went from 36 units of 20 um to 16 units of 30 um a side.
The varactor loss grows with the number of units at a fixed unit (each unit's gate offset resistance is in
parallel), and the band was covered with a wide margin, so the smaller varactor also lowers the tuning gain and its
FM noise. CT was re-centred. The gm bench now reads each point's net conductance at the zero of the admittance's
imaginary part.

## Run
Scratch gm runs at slow, 1.14 V, 85 C on the schematic with estimated wiring and MIM bottom plates: 2.02 before,
2.71 with 3 mA and 24 varactor units, 2.88 with 16 units. The final figures are those of the sign-off run on the
extracted core in the README.

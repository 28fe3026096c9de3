* npn13G2 cascode cell
.subckt cascode_cell b c bias vcb gnd sub

* cascode pair
* Nx = 1 at 1.25 mA sits near peak fT and far below ICMAX 3.5 mA
XQce mid b emit sub npn13G2 Nx=1
* the CB takes the swing so the CE stays below BVCEO
XQcb c cbase mid sub npn13G2 Nx=1

* CB base damping
* 150 ohm in series with each CB base damps the bypass plate's own inductance and the shared return,
* which made the output resistance negative near 180 GHz; at 24 GHz the base current is small
XRcbbase vcb cbase sub rppd w=4u l=2u

* emitter degeneration
* 50 ohm sets gm near 1/RE, so gain and match move little over temperature and process
XRemitter emit gnd sub rppd w=4u l=0.5u

* base feed
* 300 ohm, equal to the replica's, so each cell copies its current; in parallel they de-Q the base
XRballast bias b sub rppd w=1u l=0.88u
.ends cascode_cell

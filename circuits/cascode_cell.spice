* npn13G2 cascode cell
.subckt cascode_cell b c bias vcb gnd sub

* cascode pair
* Nx = 1 at 1.25 mA sits near peak fT and far below ICMAX 3.5 mA
XQce mid b emit sub npn13G2 Nx=1
* The CB takes the swing so the CE stays below BVCEO. Its base goes straight to its bypass plate,
* because a base resistor lets the base follow the collector when the CB saturates under overdrive,
* and the CE collector rides up with it (150 ohm gave 1.89 V VCE at 0 dBm in, 25 ohm 1.37 V).
XQcb c vcb mid sub npn13G2 Nx=1

* emitter degeneration
* 50 ohm sets gm near 1/RE, so gain and match move little over temperature and process
XRemitter emit gnd sub rppd w=4u l=0.5u

* base feed
* 300 ohm, equal to the replica's, so each cell copies its current; in parallel they de-Q the base
XRballast bias b sub rppd w=1u l=0.88u
.ends cascode_cell

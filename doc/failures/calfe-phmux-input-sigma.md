# phmux: own delay sigma of a tap input held above 0.1 ps

**Seen.** The first phmux had a 16-fin input inverter and 8-fin tristates on each tap. Its one-sigma threshold sensitivity run (benches/blocks/phmux.sp, tap 1, tt, schematic) gave at least 0.4 ps of own delay sigma for a tap, four times the 0.1 ps that the spacing budget gives the per-phase mux inputs. Growing the inverter to 96 fins only reached about 0.31 ps while the taps were driven by a single 12-fin inverter into 30 fF.

**Cause.** The far tap has a slow edge (about 30 to 45 ps from 10 to 90 %). The input inverter's trip point therefore sets the delay, and at that slope each millivolt of NMOS threshold is about 0.05 ps. The A/B swap cannot cancel it because the branch belongs to the phase. A weak tap driver in the bench made it look worse, because the larger input slowed the tap edge itself. The tristate NMOS also counted at first, because with 4 fins the bus had not finished falling when the next rising edge came.

**Fix.** The bench now drives each tap through the real spine (tap 4 of spine or spine_inv). The input inverter was skewed to 128 NMOS and 16 PMOS fins, since only the NMOS sets the rising-edge trip. The tristate PMOS that pulls the bus up on the measured edge went to 32 fins and the tristate NMOS to 8. The final sensitivity run gives 0.13 ps. Reaching 0.1 ps would take roughly 350 NMOS fins a tap, which adds about a third of a lane load to every far tap, so the remaining gap is left open as a budget question.

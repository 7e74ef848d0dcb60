# Helper: the enable device's gate moved with the ring, and the speed with the en driver

With the ring at twice its former size, n_ne1 (the enable device under stage 1's NMOS switch) became 192 fins wide, and its gate hung on the en port. At tt and 25 C the helper bench's schedule, which drives en through 1 kOhm, read band 8 at 3.916 GHz at code 256 and 4.068 GHz at code 511. The free-running deck of the jitter estimate, which drives en from a 1-fin logic inverter, ran the same band and codes at 3.829 and 3.974 GHz, 2.3 % slower (`python3 benches/char_helper.py --corner tt` on 6be9514, and its period deck alone at both codes). char_helper then put its jitter run at 3.916 GHz where it asked for 4.004 GHz, and its pulling run, set 4 % above the taps from the table, held less than one beat and failed.

Cause: the gate of a wide enable device couples to the stage's source node through its own capacitance, so a weak driver lets en follow the swing, and n_ne1 conducts less on average. The ring's speed then depends on whatever drives en, which the controller does through a kit cell.

Fix: the helper buffers en locally (2-fin and 8-fin inverters into enl), and n_ne1 and n_pe1 take their gates from enl. With the ring at three times its former size the table then read band 8 at 3.960 and 4.112 GHz, and the free-running deck at 3.964 and 4.118 GHz (tt and 25 C, scratch runs of both decks outside CI), and the jitter run landed at 4.012 GHz.

# Co-simulated sequencer not found in a fresh clone

## What failed
The first CI run on a clean clone, in a temporary folder whose name had capital letters, failed every wakeup row. READY never rose, and the ngspice log said that /tmp/ci.bivx/main/build/logic/vco_sequencer.vvp could not be opened.

## Cause
ngspice lowercases the whole deck, and with it the file name that the wakeup bench wrote into d_cosim's sim_args. The working tree here has no capitals in its path, so no development run could show it. Decks that signoff runs itself are not affected, because signoff links $ROOT files into each run folder.

## Fix
The wakeup bench links the compiled sequencer into its run folder as vco_sequencer.vvp and names only that. Rerun in the same clone, the bench read 0.945 GHz with READY at 188.5 ns at tt.

# Test tables

- `noise_tt.txt` is the ASCII rawfile that `bench/model_noise.spice` wrote at tt with every block as its schematic, the input-referred and output noise spectra of the macro from 1 kHz to 1 GHz, read by `tests/test_model_noise.py`.
- `garbled_table.txt` is a loop-gain table with a value that is not a number, and `truncated_table.txt` is one whose last row is cut short; `tests/test_loopgain.py` expects both to be refused.

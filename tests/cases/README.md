# Test tables

- `noise_tt.txt` is the ASCII rawfile that `bench/model_noise.spice` wrote at tt with every block as its schematic, the input-referred and output noise spectra of the macro from 1 kHz to 1 GHz, read by `tests/test_model_noise.py`.
- `garbled_table.txt` is a loop-gain table with a value that is not a number, and `truncated_table.txt` is one whose last row is cut short; `tests/test_loopgain.py` expects both to be refused.
- `forward_offset.txt` is an operating-point table of the forward testbench with an output offset of +2.0, -0.5, +1.0 and -2.5 mV planted in its servo's outputs, for a pull on the drains of about 0.45 mS, and `operating_offset.txt` is the macro's operating point with an output offset of its own. `tests/test_model.py` expects the first offset back with its sign and the second kept out of the forward testbench's drains.

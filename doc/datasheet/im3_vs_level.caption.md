Real-number model at tt (model/emmtone_filter.sv in Icarus), its parameters fitted by the model testbench on the extracted core (signoff sim signoff/emmtone.toml model im3 --corner tt, at 1fafc25 on 2026-12-24); two tones at 9.8 and 10.2 MHz, IM3 over 3..8 us as the im3 testbench measures it. The square: the transistors' figure at 25 mV (im3 testbench, tt, extracted core). Made by `make model-records` (model/records.py); doc/model-records.md has the table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| step and back, \|OUT\| to 1 mV | at most 5 | 3.0 | us | ss_cold | 1.9 | 3.0 | met on the schematic |
| trimmed offset | at least -0.5, at most 0.5 | -0.3 | mV | tt sample 2 | -0.3 | 0.2 | met on the schematic |
| offset_untrimmed_sigma | no limit | 3.1 | mV | tt, sigma of 30 samples | 3.1 | 3.1 | measured on the schematic (stretch) |

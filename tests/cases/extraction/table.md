| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| step and back, \|OUT\| to 1 mV | at most 5 | 3.3 | us | ss_cold | 2.5 | 3.3 | met |
| trimmed offset | at least -0.5, at most 0.5 | -0.2 | mV | tt sample 2 | -0.2 | 0.1 | met |
| offset_untrimmed_sigma | no limit | 2.0 | mV | tt, sigma of 30 samples | 2.0 | 2.0 | measured (stretch) |

# Track drivers beside the kit's buffers

Measured 2026-12-16 by `python bench/drivers.py` in one run (39 s): Magic R+C extraction of both, ngspice with the kit models.
Input ramp 80 ps (0-VDD); load: 200 um Metal2 wire (Magic: 88.0 ohm, 14.7 fF) + 4 x sorl_drv_1 inputs. Delay A -> X (driver pin) and A -> far end, 50 %-50 %; energy per transition from the driver's supply; leakage mean of A=0/A=1.

| corner | cell | area um2 | tpd rise ps | tpd fall ps | far end rise/fall ps | X 10-90 % ps | energy fJ | leakage nW |
|---|---|---|---|---|---|---|---|---|
| typ | sorl_drv_1 | 10.89 | 134.7 | 129.5 | 136/131 | 181 | 24.9 | 0.11 |
| typ | sg13g2_buf_1 | 7.26 | 128.8 | 122.4 | 130/124 | 179 | 25.3 | 0.12 |
| typ | sorl_drv_2 | 18.14 | 104.9 | 110.2 | 106/112 | 98 | 29.6 | 0.18 |
| typ | sg13g2_buf_2 | 9.07 | 107.1 | 110.9 | 109/112 | 98 | 29.9 | 0.19 |
| typ | sorl_drv_4 | 25.40 | 81.7 | 100.6 | 83/102 | 57 | 40.5 | 0.34 |
| typ | sg13g2_buf_4 | 14.52 | 107.6 | 97.0 | 109/98 | 66 | 39.2 | 0.33 |
| slow | sorl_drv_1 | 10.89 | 201.2 | 195.2 | 203/197 | 270 | 19.9 | 0.47 |
| slow | sg13g2_buf_1 | 7.26 | 191.4 | 184.4 | 193/186 | 268 | 20.2 | 0.53 |
| slow | sorl_drv_2 | 18.14 | 154.6 | 162.2 | 156/164 | 146 | 23.6 | 0.87 |
| slow | sg13g2_buf_2 | 9.07 | 158.4 | 163.6 | 160/165 | 145 | 23.9 | 0.88 |
| slow | sorl_drv_4 | 25.40 | 117.7 | 146.2 | 119/148 | 85 | 32.3 | 1.71 |
| slow | sg13g2_buf_4 | 14.52 | 160.2 | 140.3 | 162/142 | 99 | 31.2 | 1.64 |

Our cells are double height (7.56 um); area is per cell, taps (7.26 um2 each, shared) not counted. Site 0.48 um.

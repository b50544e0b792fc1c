sampler
-------

Command: ``signoff sim signoff/didring.toml sampler --corner tt,ss,ff --samples 30``,
run on commit 5ce1065 on 2026-12-22
(exit 1, at least one row missed).

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | smallest slack of the six sampling margins against their own bounds (t_p 0.8 LSB or more, halt delay 12 LSB or less, the others 0.5 LSB or more), at both ends of the temperature range | at least 0 | 0.04392 | LSB | tt temp=85 | 0.04392 | 0.7392 | met on the schematic |
   | largest \|decoded P*8 + F minus ring steps before the stop event, modulo 32\| as the stop event walks across F = 7 to 0 and F = 3 to 4, at both ends of the temperature range | at most 1 | 1 | LSB | tt temp=-40 | 1 | 1 | met on the schematic |
   | the sampling margins of sampler_margin, in mismatch samples | at least 0 |  | LSB |  |  |  | not measured |


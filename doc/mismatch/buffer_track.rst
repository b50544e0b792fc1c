buffer_track
------------

Command: ``signoff sim signoff/didring.toml buffer_track --corner tt,ss,ff --samples 100``,
run on commit 9567761 on 2026-12-22
(exit 0, every row met).

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | largest \|VC - VCIN\| for VCIN from 0.15 V to VDD-0.15 V, every mismatch sample, on the schematic | at most 8 | 6.436 | mV | ss sample 82 | 0.1758 | 6.436 | met on the schematic |
   | largest \|VC - VCIN\| for VCIN from 0.15 V to VDD-0.15 V, every corner without mismatch, on the schematic | at most 8 | 0.6935 | mV | ff | 0.4223 | 0.6935 | met on the schematic |
   | largest current that both input-pair tails carry at one VCIN (the maximum over the range of the smaller tail), at every corner without mismatch; at ss it shows that the low-Vt pairs leave no dead zone | at least 0.5 | 2.97 | uA | ss | 2.97 | 6.163 | met on the schematic |
   | largest input transconductance over the VCIN range against the smallest, less one, every corner and mismatch sample, on the schematic | at most 15 | 11.13 | % | ff sample 11 | 5.927 | 11.13 | met on the schematic |


Mismatch sweep
==============

This file is written by ``make mismatch`` (scripts/mismatch) and is not edited by hand.
It holds the tables that ``signoff sim`` left for each bench, run at tt, ss and ff (start_stop
at ss and ff) with fixed seeds; each section names the commit that ran it.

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

buffer_loop
-----------

Command: ``signoff sim signoff/didring.toml buffer_loop --corner tt,ss,ff --samples 100``,
run on commit 9567761 on 2026-12-22
(exit 0, every row met).

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | worst unity-buffer loop phase margin over the Vc range, with its Vc line and ring load, on the schematic | at least 55 | 61.54 | deg | ff | 61.54 | 66.97 | met on the schematic |
   | the worst loop phase margin of buffer_phase_margin, in mismatch samples | at least 55 | 60.42 | deg | ff sample 18 | 60.42 | 68.85 | met on the schematic |

dnl
---

Command: ``signoff sim signoff/didring.toml dnl --corner tt,ss,ff --samples 30``,
run on commit fb8b700 on 2026-12-21
(exit 0, every row met).

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | largest \|DNL\| of the fine code, extracted core, every mismatch sample, on transistors | at most 0.6 | 0.1309 | LSB | ss sample 24 | 0.01399 | 0.1309 | met on the schematic |
   | largest \|DNL\| of the fine code, extracted core, every corner without mismatch, on transistors | at most 0.6 | 0.0154 | LSB | ff | 0.01036 | 0.0154 | met on the schematic |
   | widest bracket of the nine code boundaries that the dnl bench bisects, in LSB, which bounds the error of every code width that the DNL is taken from; every corner | at most 0.03 | 0.0219 | LSB | ff | 0.02 | 0.0219 | met on the schematic |
   | the resolution of dnl_resolution in the mismatch samples of the dnl row | at most 0.03 | 0.0221 | LSB | ff sample 2 | 0.0197 | 0.0221 | met on the schematic |

One code's DNL over the samples of each corner (``python3 -m measure.dnl_spread``):

::

   ff: 30 samples, worst |DNL| 0.058 LSB (sample 7), one code's sigma 0.021 LSB, largest |mean| + 3 sigma 0.079 LSB (code 7)
   ss: 30 samples, worst |DNL| 0.131 LSB (sample 24), one code's sigma 0.045 LSB, largest |mean| + 3 sigma 0.163 LSB (code 7)
   tt: 30 samples, worst |DNL| 0.068 LSB (sample 10), one code's sigma 0.024 LSB, largest |mean| + 3 sigma 0.090 LSB (code 7)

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

start_stop
----------

Command: ``signoff sim signoff/didring.toml start_stop --corner ss,ff --samples 30``,
run on commit 9567761 on 2026-12-22
(exit 0, every row met).

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | start path to stage 1's first crossing minus stop path to the phase latches' decision, less one LSB, the worst of seven conversions with start_stop on transistors, at both ends of the temperature range; the decision instant is bracketed by the ring crossings on either side of the count that the latches report | at least -0.5, at most 0.5 | 0.2117 | LSB | ss temp=85 | 0.04704 | 0.2117 | met on the schematic |
   | the latency residue of latency_residue in mismatch samples | at least -0.5, at most 0.5 | 0.3079 | LSB | ss sample 8 | -0.04929 | 0.3079 | met on the schematic |


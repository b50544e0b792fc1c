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


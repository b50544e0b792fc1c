dnl
---

Command: ``signoff sim signoff/didring.toml dnl --corner tt,ss,ff --samples 30``,
run on commit 1f6e5ed on 2026-12-21
(exit 0, every row met).

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | largest \|DNL\| of the fine code, extracted core, every corner and every mismatch sample, on transistors | at most 0.6 | 0.5594 | LSB | ss sample 12 | 0.01257 | 0.5594 | met on the schematic |


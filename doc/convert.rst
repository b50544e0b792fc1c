Conversions on the whole circuit
================================

This file is written by ``make convert`` (scripts/convert_record) and is not edited by
hand. Each line is one window of the benches convert, convert_long and convert_range, run
with ``signoff sim CONFIG BENCH --corner tt,ss,ff`` (CONFIG is bench/convert_range.toml
for convert_range and signoff/didring.toml for the others). The interval runs from DET
rising to WIN falling at the pins, and ring steps are the ring's transitions from EN to the
sample clock.

convert: run on commit 23b401a on 2026-12-21.

convert_long: run on commit 23b401a on 2026-12-21.

convert_range: run on commit 23b401a on 2026-12-21.

::

   convert tt window 1: interval 9.300 ns (74 LSB), code 74, ring steps 73, code minus interval 0 LSB
   convert tt window 2: interval 2.600 ns (20 LSB), code 20, ring steps 20, code minus interval 0 LSB
   convert tt window 3: interval 0.300 ns (2 LSB), code 2, ring steps 1, code minus interval 0 LSB
   convert ss window 1: interval 9.300 ns (74 LSB), code 74, ring steps 73, code minus interval 0 LSB
   convert ss window 2: interval 2.600 ns (20 LSB), code 20, ring steps 20, code minus interval 0 LSB
   convert ss window 3: interval 0.300 ns (2 LSB), code 2, ring steps 1, code minus interval 0 LSB
   convert ff window 1: interval 9.300 ns (74 LSB), code 74, ring steps 74, code minus interval 0 LSB
   convert ff window 2: interval 2.600 ns (20 LSB), code 20, ring steps 20, code minus interval 0 LSB
   convert ff window 3: interval 0.300 ns (2 LSB), code 2, ring steps 1, code minus interval 0 LSB
   convert_long tt window 1: interval 125.400 ns (1003 LSB), code 1003, ring steps 1002, code minus interval 0 LSB
   convert_long ss window 1: interval 125.400 ns (1003 LSB), code 1003, ring steps 1002, code minus interval 0 LSB
   convert_long ff window 1: interval 125.400 ns (1003 LSB), code 1003, ring steps 1003, code minus interval 0 LSB
   convert_range tt window 1: interval 64.300 ns (514 LSB), code 514, ring steps 514, code minus interval 0 LSB
   convert_range tt window 2: interval 100.700 ns (805 LSB), code 805, ring steps 805, code minus interval 0 LSB
   convert_range ss window 1: interval 64.300 ns (514 LSB), code 514, ring steps 513, code minus interval 0 LSB
   convert_range ss window 2: interval 100.700 ns (805 LSB), code 805, ring steps 804, code minus interval 0 LSB
   convert_range ff window 1: interval 64.300 ns (514 LSB), code 514, ring steps 514, code minus interval 0 LSB
   convert_range ff window 2: interval 100.700 ns (805 LSB), code 806, ring steps 805, code minus interval 1 LSB


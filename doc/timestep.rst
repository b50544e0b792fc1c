Time-step convergence
=====================

Every bench is run at a maximum step at which halving the step moves a figure in time by less than
0.05 % and a figure in LSB by less than 0.005 LSB. In the first circuit a 20 ps step made the ring
0.35 % slower than a 5 ps step, which put 3 LSB of false gain error on a 125 ns conversion. The table lists the
halving runs made so far, one line for each kind of bench. ``sh scripts/halve_step BENCH CORNER``
repeats such a run: it copies the deck and its includes with every transient step and maximum
step halved, and runs both.

.. list-table::
   :header-rows: 1
   :widths: 16 14 30 22 18

   * - Bench kind
     - Step
     - Figure, as run and with the step halved
     - Run
     - Result
   * - ring period (step)
     - 5 ps
     - mean step 124.96 ps and 124.94 ps at tt (0.016 %); 125.44 ps at 20 ps, 125.40 ps at 20 ps
       with trtol=1, 125.06 ps at 10 ps with trtol=1
     - copies of the step deck with the step changed, schematic core with wire estimates
     - met
   * - first period (gate_on of gro_core)
     - 5 ps
     - first-period error 1.501 % and 1.486 % at ss, 1.284 % and 1.280 % at ff; the period itself
       moved by 0.02 % and 0.006 %
     - extracted core, copy of the deck with a 2.5 ps step
     - met
   * - latency residue (start_stop)
     - 4.87 ps (5 ps in the halving run)
     - residue 0.0648 LSB and 0.0645 LSB at tt; each latency moved by 0.5 ps (0.12 %)
     - schematic core with wire estimates, before the core was drawn
     - the residue is met; the latencies themselves, which no row reads, are not
   * - sampling margins (sampler), attempt 1
     - 10 ps
     - smallest margin 0.189 LSB and 0.146 LSB at tt; t_p 1.173 LSB and 0.946 LSB
     - the final D path, schematic core with wire estimates, before the core was drawn
     - not met: a stop crossed a latch's decision point, so a margin moved by one vernier step
   * - sampling margins (sampler), attempt 2
     - 5 ps
     - smallest margin 0.4025 LSB and 0.4017 LSB at tt (0.20 %); t_p 1.343 LSB in both
     - ``sh scripts/halve_step sampler tt`` on a copy of commit ed02079 with the bench's step at
       5 ps, extracted core; the 5 ps run repeated after an interrupted first try
     - not met
   * - sampling margins (sampler), attempt 3
     - 2.5 ps
     - smallest margin 0.4023 LSB and 0.4017 LSB at tt (0.15 %); t_p 1.343 LSB and 1.344 LSB;
       at the bench's own 10 ps the margin is 0.4071 LSB (1.2 % from 2.5 ps)
     - copies of commit 108f404 with the bench at 2.5 ps (Vc search at 5 ps) and at 1.25 ps
       (search at 2.5 ps), extracted core; 860 and 1612 CPU-seconds
     - not met: from 5 ps down the margin moves by 0.0006 LSB to 0.0008 LSB (0.1 ps) a halving,
       which is the solver's scatter on a latch decision rather than a trend; 0.05 % of a
       0.4 LSB margin is 0.025 ps. The bench stays at 10 ps (364 CPU-seconds, 0.0048 LSB from
       the 2.5 ps figure); listed in signoff/pending
   * - sampling margins (sampler), present circuit
     - 5 ps
     - smallest margin 0.0407 LSB at 10 ps and 0.0598 LSB at 5 ps at ff, 85 C (t_p 0.841 LSB and
       0.860 LSB, the prescaler's edges 3 ps late at 10 ps); 0.0598 LSB and 0.0608 LSB at 5 ps and
       2.5 ps (0.0010 LSB), t_p 0.8598 LSB and 0.8608 LSB. Of the figures that no row reads, the
       halt margin moved by 0.0061 LSB and the halt delay by 0.010 LSB (0.17 %)
     - ``sh scripts/halve_step sampler ff temp=85`` on commit 043d53d with the bench at 10 ps, and
       on a copy with it at 5 ps, extracted core; 127, 208 and 348 CPU-seconds
     - met for the row's figure at 5 ps, which the bench now uses
   * - latency residue (start_stop), present circuit
     - 9.74 ps
     - residue 0.1968 LSB and 0.1957 LSB at ss, -40 C (0.0011 LSB); the code error 0.0006 LSB;
       each latency moved by 1 ps (0.17 %), figures that no row reads
     - ``sh scripts/halve_step start_stop ss temp=-40`` on a copy of commit e6c2009 with the bench
       at 9.74 ps, extracted core; 205 and 294 CPU-seconds
     - met for the row's figure
   * - whole-circuit conversion (convert), present circuit
     - 10.6 ps
     - at tt and ss the same codes, ring steps, code errors (1 LSB) and latency offsets (0 LSB) as
       at 5.3 ps; power 4.044 mW and 4.050 mW, idle current 1730 uA in both at tt. The ring period
       over the 9.3 ns window, which no row reads, is 1000.63 ps and 999.92 ps (0.07 %), so
       convert_long, whose window is near full scale, stays at 5.3 ps
     - ``signoff sim signoff/didring.toml convert --corner tt,ss`` on a copy of commit e6c2009 with
       the deck at 10.6 ps, against the 5.3 ps run of commit 043d53d at tt; 405 and 587
       CPU-seconds at tt
     - met for the rows' figures
   * - whole-circuit conversion near full scale (convert_long) at 10.6 ps
     - 5.3 ps kept
     - code 1002 in both, but 1001 ring steps at 10.6 ps against 1002 at 5.3 ps, so the code
       error moved from 0 LSB to 1 LSB
     - ``signoff sim signoff/didring.toml convert_long --corner tt`` with the deck at 10.6 ps,
       against the CI run of commit 9e417af
     - not used: the bench stays at 5.3 ps
   * - sequence bench at 21.2 ps
     - 10 ps kept
     - no wrong or unflagged result at tt, ss and ff in either, but the code of the power-up case
       at tt moved from 82 to 81 (interval 82.40 LSB)
     - ``signoff sim signoff/didring.toml sequence --corner tt,ss,ff`` with the deck at 21.2 ps,
       against the CI run of commit 9e417af
     - not used: the bench stays at 10 ps
   * - Vc search on the bench's own ring (step, gate_on, gro_core's gate_on), trials of 3.5 ns
     - 5 ps
     - every trial's frequency the same to five digits as on the separate search ring, mean step
       124.99 ps and 125.00 ps at tt and ff at -40 C, first-period error 2.365 % at ss, 85 C as
       before and 0.399 % at ff, 85 C against 0.398 %
     - ``signoff sim`` of step and gate_on at those corners against the CI run of commit 9e417af
     - the same figures, at a third to a half of the CPU time
   * - supply step (supply_step), present circuit
     - 10 ps
     - code error per mV 1.550 LSB and 1.552 LSB at ss for a 2 mV step (code error 3.101 LSB and
       3.104 LSB); ring period 1.0001 ns and 0.99985 ns (0.025 %)
     - ``sh scripts/halve_step supply_step ss`` on a copy of commit e6c2009 with the bench at
       10 ps, extracted core; 107 and 190 CPU-seconds
     - met
   * - fine DNL (dnl) at 10 ps
     - 5 ps kept
     - the 10 ps run stopped in its own check, its conversions starting 1.51 ps apart against
       0.5 ps; at 5 ps they start 0.17 ps apart
     - ``sh scripts/halve_step dnl tt`` on a copy of commit 043d53d with the bench at 10 ps
     - not used: the bench stays at 5 ps
   * - whole-circuit conversion (convert, convert_long, convert_range, sequence)
     - 5.3 ps (sequence 10 ps)
     - ring period over convert's 9.3 ns window 0.999688 ns and 0.999676 ns at tt (0.0012 %);
       the same codes, code errors and latency offsets; power 4.481 mW and 4.478 mW. A first
       halving run at 5 ps and 2.5 ps stopped at 2.5 ps with a time step too small during a
       readout (doc/failures.rst). The sequence bench's figure is a count of wrong results
     - ``sh scripts/halve_step convert tt`` on commit 2bd38a3 (5.3 ps and 2.65 ps, Vc search at
       5 ps and 2.5 ps), extracted core, 1099 and 1773 CPU-seconds on a loaded machine; the
       period from the runs' own stage-0 crossings
     - met
   * - supply step (supply_step)
     - 5 ps
     - full-scale code error 2.796 LSB and 2.797 LSB for a 2 mV step at tt (0.036 %); ring period
       0.99979 ns in both; settled period change -0.1531 %/mV in both
     - ``sh scripts/halve_step supply_step tt`` on commit 213b569, extracted core
     - met
   * - fine DNL (dnl)
     - 5 ps
     - largest DNL 0.1251 LSB and 0.1247 LSB at tt (0.32 %, 0.0004 LSB or 0.05 ps); ring period
       1.0077 ns and 1.0078 ns (0.01 %); the DNL's own resolution is 0.13 LSB
     - ``sh scripts/halve_step dnl tt`` on commit 213b569, extracted core
     - the ring period is met; the DNL, a small difference of step widths, moves by more than
       0.05 % of itself; listed in signoff/pending
   * - fine DNL (dnl), attempt 2
     - 2.5 ps
     - largest DNL 0.1247 LSB at 2.5 ps (524 CPU-seconds); the 1.25 ps run stopped with a time
       step too small at 4.5 ns, the end of a Vc-search trial
     - copies of commit c974e8d with the bench and its Vc search at 2.5 ps and at 1.25 ps,
       extracted core
     - no comparison: the halved run gave no figure
   * - fine DNL (dnl), one stop a conversion
     - 5 ps
     - every code's DNL moved by 0.0021 LSB at most (code 2: 0.0024 LSB and 0.0045 LSB), the
       largest DNL 0.0059 LSB and 0.0057 LSB at tt, with every boundary bracketed to 0.4 ps
       (resolution 0.0031 and 0.0030 LSB, 54 conversions each); the ring period 1.00003 ns in both
     - copies of the tt run of commit fb8b700 with the bracket narrowed from 2.8 ps to 0.4 ps, the
       bench and its Vc search at 5 ps and at 2.5 ps, extracted core
     - met

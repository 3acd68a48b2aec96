Ablation of the loop-delay term
===============================

The solver divides its correction by (1 - α_s) and subtracts α_s times the last move of k, so
that the update landing part-way through a cycle does not make the loop overshoot. The ld_en
pin turns this term off. With ld_en low the α_s terms are dropped and the solver answers each
error with the table and the b term alone. This pin is for ablation runs only, and a product
ties it high.

``make ablate`` runs step_fast and step_eco at the three corners twice, once as they are and
once with ld_en low (``signoff sim signoff/ldo.toml step_fast step_eco --at ld_level=0``), and
writes the table below. It runs signoff sim once for each corner, because signoff sim judges a
row over every corner it is given, and takes the figures and verdicts of the rows droop_fast,
settle_fast and droop_eco from each run's ``spec/values.csv`` and ``spec/table.md``. A figure
that misses its row is marked with that verdict. The update column is unmarked, because its
row holds the slow corner alone. Every run uses the comparator bank
that the regulator configuration uses (see the README). A step that never settles inside its
20-cycle hold reads as the hold plus one or two cycles (21 or 22).

The table below was made on commit 01d5b80, with the schematic comparator bank and the
pre-layout solver delays, before the drawn bank and the routed solver entered the loop. It has
not been rerun on the final tree, so ``make ablate`` will give other figures there. Its runs
with ld_en low were measured by the bench's own measure command in each run folder, after the
first pass of ``make ablate`` lost them to a missing package.

Results
-------

.. ablation results begin

.. Written by python3 -m ldo.whole --ablate (make ablate) from its signoff sim runs.

====== ========= =============== ====================== =========== ==================
Corner Run       Fast droop (mV) Fast settling (cycles) Update (ns) Economy droop (mV)
====== ========= =============== ====================== =========== ==================
typ    normal    68.4            8 (missed)             3.76        49.3
typ    ld_en low 62.7            22 (missed)            3.75        60.8
slow   normal    61.4            6                      4.81        51.1
slow   ld_en low 79.7            9 (missed)             4.80        46.3
fast   normal    56.2            6                      3.26        44.7
fast   ld_en low 54.1            22 (missed)            3.27        44.6
====== ========= =============== ====================== =========== ==================

.. ablation results end

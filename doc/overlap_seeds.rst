.. ---------------------------------------------------------------------------
.. overlap_seeds.rst  band plan under device mismatch
.. ---------------------------------------------------------------------------

=============================================
achtileclock band plan under device mismatch
=============================================

1. Design
=========

The band plan depends on matching in three places. The bias mirror sets
pbias for every DAC unit, so its offset moves all bands together and sets the
range at band 31. The 31 thermometer units of the band DAC set the step from
each band to the next. The fine path's mirror sets the span of each band
inside the window. Every unit and mirror device is a separate degenerated
instance, which holds a unit's current sigma near 10 % for 15 mV of threshold
offset.

The band plan must hold at 3 sigma at the slow corner, where the bands are
narrowest against their steps. A seed misses if any of the following holds:

* band 31 at VH is below 6.0 GHz,
* the least overlap of adjacent bands inside the window is below 30 % of the
  wider band's span,
* the rise of the window-centre frequency from one band to the next is above
  0.7 of the wider band's span.

2. Runs
=======

``python3 benches/overlap_seeds.py`` runs the oscillator bench deck once for
each fixed seed, with a threshold offset drawn by ``delvtrand`` on every
device at sigma_vt (15 mV). Each band is measured only at VL and VH, which is
all that the three checks need, so a seed costs about two thirds of a vco
bench run. The bias cell's operating point draws from its own seed
(seed + 100000), so that its devices are not paired with the ring's. The
options are listed below.

========  ===================  ====================================
Option    Default              Meaning
========  ===================  ====================================
--corner  typical and slow     corner to run, repeatable
--seeds   1-32                 seeds, as a list or ranges (1-8,12)
--jobs    4                    seeds simulated at once
--out     build/overlap_seeds  folder of the run, one folder a seed
========  ===================  ====================================

The script writes ``seeds.txt`` in each corner's folder and exits with 1 when
a seed misses and with 2 when a seed fails to simulate. Every figure comes
from the schematic.

3. Results
==========

The slow corner was run over seeds 1 to 32 with two seeds at once, in the
run folder ``build/overlap_seeds/slow`` (tree 25d2be0-dirty, with the
committed oscillator bench of 5210670). The 32 seeds took 7337 CPU seconds,
229 s a seed. Every seed simulated, and none misses.

The figures of every seed are listed below. fmin is band 0 at VL and fmax
band 31 at VH. Overlap is the least overlap of adjacent bands, with the lower
band of that pair, and step is the largest rise of the window-centre
frequency from one band to the next over the wider span, with its lower band.

====  ==========  ==========  ===========  ====  =====  ====  ======
Seed  fmin (GHz)  fmax (GHz)  Overlap (%)  Pair  Step   Pair  Misses
====  ==========  ==========  ===========  ====  =====  ====  ======
1     1.8667      6.5121      42.2         1     0.557  1     -
2     1.8932      6.3242      43.1         0     0.548  0     -
3     1.9456      6.6457      46.8         7     0.503  7     -
4     1.9133      6.3784      44.4         7     0.519  7     -
5     1.8689      6.7299      37.9         7     0.584  7     -
6     1.7860      6.4060      46.4         7     0.499  7     -
7     1.9753      6.5946      45.2         7     0.519  7     -
8     1.8243      6.3598      51.2         4     0.471  4     -
9     1.9480      6.4494      48.5         7     0.489  7     -
10    2.0031      6.6902      47.1         7     0.504  7     -
11    1.9602      6.6181      41.1         1     0.566  1     -
12    1.9446      6.6259      42.3         7     0.542  7     -
13    1.9894      6.5225      47.1         7     0.512  5     -
14    1.8376      6.6132      51.0         7     0.466  3     -
15    1.8524      6.5605      55.6         7     0.415  7     -
16    1.8464      6.5173      41.4         3     0.566  3     -
17    1.8559      6.5073      45.5         7     0.515  7     -
18    1.7997      6.4032      47.2         7     0.500  19    -
19    1.7677      6.3164      52.7         7     0.437  7     -
20    1.9236      6.5543      48.9         7     0.491  7     -
21    1.8320      6.4332      45.4         6     0.531  6     -
22    1.9550      6.6736      51.3         7     0.457  2     -
23    1.9171      6.4114      36.7         3     0.612  3     -
24    1.8966      6.4735      41.3         15    0.562  15    -
25    1.7535      6.2401      47.8         7     0.504  12    -
26    1.8891      6.4166      50.5         2     0.479  6     -
27    1.8641      6.5958      49.8         3     0.484  3     -
28    1.8617      6.2839      51.0         15    0.465  15    -
29    2.0019      6.7121      46.9         7     0.512  6     -
30    1.7726      6.4998      46.1         7     0.509  4     -
31    1.8201      6.5829      45.2         7     0.527  6     -
32    1.9435      6.6389      41.9         2     0.561  2     -
====  ==========  ==========  ===========  ====  =====  ====  ======

Over the 32 seeds the least fmax is 6.240 GHz (seed 25), the least overlap
36.7 % (seed 23, bands 3 and 4) and the largest step 0.612 of the span (seed
23). The nominal slow run of the vco bench gives 6.539 GHz and 46.8 %, so the
seeds spread fmax by -4.6 % and the least overlap by 10 points at worst.

Thirty-two seeds do not reach 3 sigma by themselves, so the sample statistics
are extended below. The least overlap is taken as one figure a seed, which
leaves its tail somewhat understated.

===============  ========  ============  ================
Figure           Mean      Sample sigma  Mean at 3 sigma
===============  ========  ============  ================
fmax (GHz)       6.509     0.131         6.116 (min)
Overlap (%)      46.2      4.3           33.3 (min)
Step             0.513     0.043         0.643 (max)
===============  ========  ============  ================

All three stay inside the bounds of section 1 at 3 sigma at the slow corner.

The typical corner was run over seeds 1 to 32 with three seeds at once,
by ``python3 benches/overlap_seeds.py --corner typical --jobs 3 --out
/tmp/ovl`` (tree d3108ec-dirty, whose oscillator cells and bench code are
those of commit d3108ec; the folder is outside the tree and not kept). The
32 seeds took 8952 CPU seconds, 280 s a seed, on a machine shared with other
runs. Every seed simulated, and none misses. The columns are those of the
slow table.

====  ==========  ==========  ===========  ====  =====  ====  ======
Seed  fmin (GHz)  fmax (GHz)  Overlap (%)  Pair  Step   Pair  Misses
====  ==========  ==========  ===========  ====  =====  ====  ======
1     1.8369      7.3079      50.5         7     0.477  1     -
2     1.9170      7.0775      50.3         0     0.483  0     -
3     1.9501      7.5519      56.2         7     0.411  6     -
4     1.9335      7.1599      53.9         0     0.446  0     -
5     1.8485      7.6167      48.9         7     0.492  4     -
6     1.7634      7.1969      56.9         7     0.401  0     -
7     2.0040      7.4710      54.3         7     0.438  4     -
8     1.8376      7.2096      58.2         4     0.406  4     -
9     1.9859      7.3138      57.6         7     0.393  20    -
10    2.0021      7.5376      57.0         7     0.394  7     -
11    1.9382      7.3744      48.7         1     0.495  1     -
12    1.9554      7.5168      53.0         7     0.456  6     -
13    1.9844      7.2236      55.6         5     0.431  5     -
14    1.8127      7.5468      59.3         7     0.374  3     -
15    1.8146      7.3862      65.9         4     0.327  4     -
16    1.8312      7.3458      52.9         3     0.457  3     -
17    1.8600      7.3967      53.9         7     0.421  7     -
18    1.7683      7.2014      56.5         7     0.410  19    -
19    1.7352      7.0800      63.5         7     0.342  1     -
20    1.9212      7.4019      55.8         7     0.406  7     -
21    1.8202      7.2515      51.8         6     0.470  6     -
22    1.9220      7.4503      59.2         6     0.395  6     -
23    1.9198      7.1380      45.4         3     0.530  3     -
24    1.8820      7.2070      54.6         3     0.441  3     -
25    1.7143      7.0165      57.9         2     0.408  12    -
26    1.9183      7.2210      56.5         2     0.421  6     -
27    1.8212      7.3775      59.5         3     0.390  3     -
28    1.8496      6.9723      60.8         2     0.378  2     -
29    2.0220      7.5751      53.6         6     0.453  6     -
30    1.7322      7.2753      55.6         4     0.431  4     -
31    1.7872      7.4633      54.5         6     0.443  6     -
32    1.9481      7.4911      48.6         2     0.498  2     -
====  ==========  ==========  ===========  ====  =====  ====  ======

Over the 32 seeds at typical the least fmax is 6.972 GHz (seed 28), the
least overlap 45.4 % (seed 23, bands 3 and 4) and the largest step 0.530 of
the span (seed 23), the same seed and pair as the slow corner's worst. The
sample statistics are listed below.

===============  ========  ============  ================
Figure           Mean      Sample sigma  Mean at 3 sigma
===============  ========  ============  ================
fmax (GHz)       7.324     0.173         6.805 (min)
Overlap (%)      55.2      4.4           42.1 (min)
Step             0.429     0.046         0.566 (max)
===============  ========  ============  ================

Both corners stay inside the bounds of section 1 at 3 sigma.

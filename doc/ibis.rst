IBIS receiver model
===================

The receiver's input pair is cells/rx_frontend.sp. Each pad has a grounded-gate NMOS clamp to vss and a PMOS clamp
to vdd_fe, 146 fF of pad and routing, and 50 ohm to a centre tap that only a 1 pF capacitor holds. The pads feed
the eight samplers through 25 ohm each. Because the centre tap has no DC path, a DC sweep of one pad against the
rails sees the clamps alone, and a model built that way shows the board an open end. We therefore sweep the
termination pad to pad and carry it as a series element between the two pins, with the clamps on each pin.

ibis/prelock_rx.ibs is the model that board and package teams take. It is generated, and its header says so.
Its receiver model rx_input also carries the AMI model of the slice's clock recovery (the note AMI receiver model),
so the .ibs file, the shared library and the .ami file go to a board team as one model.

.. list-table::
   :header-rows: 1

   * - Keyword
     - Content
   * - [Component] prelock_rx
     - pins 1 (padp) and 2 (padn) on model rx_input, 3 (vdd_fe) and 4 (vss) as supplies
   * - [Diff Pin]
     - pin 1 with inverting pin 2, vdiff 15 mV, no delay
   * - [Series Pin Mapping]
     - the series model rx_termination between pins 1 and 2
   * - [Model] rx_input
     - Model_type Input, C_comp, [GND Clamp] and [POWER Clamp] over 91 rows from -0.75 to 1.5 V
   * - [Algorithmic Model] in rx_input
     - one line, Executable Linux_gcc_64 prelock_rx.so prelock_rx.ami
   * - [Model] rx_termination
     - Model_type Series with [R Series]
   * - [Package]
     - zero, because the pads are the die's own and the package trace is part of the channel

The typ, min and max columns are the corners tt_0v70_25c, ss_0v665_100c and ff_0v735_0c, so min is the slow and
weak corner as IBIS reads it. This holds for every value, C_comp and [R Series] included, which therefore carry
the larger passives in the min column. [Voltage Range] is 0.7, 0.665 and 0.735 V and [Temperature Range] is 25,
100 and 0 C.

vdiff is the limit of the sampler_offset row, the largest offset that a trimmed sampler may keep. Vinl and Vinh sit
half of vdiff either side of the 0.45 V common mode of the link. The samplers judge only the difference, so
[Diff Pin] supersedes them.

How the model is made
---------------------

The command bench ``ibis`` in signoff/rx.toml runs ibis/bench.tcl at each corner. It includes the corner's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the corner's models, supply, temperature, res_scale and cap_scale come
from signoff, and the front end is the cell as it stands. Each corner makes three ngspice runs.

- Clamps. Both pads are driven from one source, so no current crosses the termination. The vss current, halved,
  is one pin's [GND Clamp] and the vdd_fe current, halved, its [POWER Clamp]. The pins sweep -0.75 to 1.5 V in
  25 mV steps for the GND table. For the POWER table they sweep the same grid below the corner's supply, so that
  the three corners share one voltage column. The pad currents must equal the rail currents.
- Termination. The pads are driven to 0.45 V plus and minus half of a difference from -0.6 to 0.6 V. Each pad's
  clamp current at its voltage, from the clamp run, is taken off, and a straight-line fit gives [R Series]. The
  bench stops if the residual exceeds 1% of the current.
- Impedance. The front end with its eight samplers held in precharge, as in the model bench, is driven with 0.5 V
  a pad in opposite phase about 0.45 V. The differential impedance is the pad-to-pad voltage over half the
  difference of the pad currents, from 0.1 to 10 GHz and at 4 GHz exactly. C_comp is the least-squares fit of
  twice the differential susceptance over omega across the band.

ibis/corner.py writes corner.json in each run's folder and prints the figures. `make ibis` runs the bench at the
three corners with `signoff sim`, writes build/ibis/prelock_rx.ibs with ibis/generate.py and reads it back with
ibis/reader.py against the runs. To refresh the committed model, copy that file over ibis/prelock_rx.ibs.

The [Algorithmic Model] block does not depend on the runs. ibis/generate.py writes the platform and the two file
names from its constants, which are the names that `make ami` builds (build/ami/prelock_rx.so) and that the .ami
file has in ami/.

Results
-------

These figures were made by `make ibis` on 2026-12-21, on the working tree of commit 02c71d3 with this model's files
added. The transistor impedance is the AC run at 4 GHz. The model impedance is computed from the committed file as
pyibis-ami reads it. `make ibis` on the working tree of commit 704e25f with the Executable line added gave the
same figures, in a file that differs from the earlier one by the [Algorithmic Model] block alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0v70_25c (typ)
     - ss_0v665_100c (min)
     - ff_0v735_0c (max)
   * - [R Series]
     - 100.0 ohm
     - 120.0 ohm
     - 80.0 ohm
   * - Departure of the termination from a line
     - 6e-9 %
     - 5e-8 %
     - 5e-9 %
   * - C_comp
     - 149.3 fF
     - 178.5 fF
     - 120.1 fF
   * - GND clamp at -0.5 V
     - -0.317 mA
     - -0.246 mA
     - -0.416 mA
   * - POWER clamp 0.5 V above the supply
     - 0.250 mA
     - 0.201 mA
     - 0.320 mA
   * - Clamp conductance of a pin at 0.45 V
     - 0.67 nS
     - 8.0 nS
     - 0.52 nS
   * - Transistor front end, 4 GHz
     - 98.29 ohm at -10.63 deg
     - 115.88 ohm at -15.06 deg
     - 79.42 ohm at -6.88 deg
   * - IBIS model, 4 GHz
     - 98.29 ohm at -10.63 deg
     - 115.88 ohm at -15.07 deg
     - 79.42 ohm at -6.88 deg
   * - Error of the model
     - 0.002 %
     - 0.004 %
     - 0.000 %

The error is the magnitude of the complex difference over the transistor impedance, and the limit is 10% at each
corner. The agreement is close because the termination is an ideal resistor and the pins look like one capacitor
up to 10 GHz, the sampler loads sitting behind 25 ohm. The spread between corners is that of the passives. At ss
the termination is 120 ohm and the pair shows 115.9 ohm at 4 GHz, and at ff 80 ohm gives 79.4 ohm.

Reading back with pyibis-ami
----------------------------

pyibis-ami 10.1.0 reads the file without error or warning. It reads [IBIS Ver], [File Name], [File Rev],
[Manufacturer], [Package], [Pin], and in each [Model] Model_type, Vinl, Vinh, C_comp, [Temperature Range],
[Voltage Range], [GND Clamp], [POWER Clamp] and [Algorithmic Model]. It skips the following and keeps only their
names:

- [Diff Pin] and [Series Pin Mapping] in the [Component],
- [R Series] in the Series model,
- the text of [Source] and [Notes].

ibis/reader.py therefore parses the file twice with pyibis-ami's own parser. The first parse is as installed. For
the second, the parser's keyword tables of [Component] and [Model] gain these three keywords for the length of the
call, [R Series] through the parser's own typ/min/max grammar and the two tables as rows. The reader fails if the
second parse still skips any keyword but the free text, or if the two parses disagree on the pins. The
impedance is then computed from the parsed file alone: the series element between the pair's pins, C_comp and the
slope of both clamp tables at (Vinl + Vinh) / 2 on each pin, and the package, in the same pad-to-pad drive as the
transistor run.

The reader also fails on any warning of the parse. pyibis-ami does not stop on a keyword that it finds out of
place. An [Algorithmic Model] without its [End Algorithmic Model], or with an Executable line that its grammar
rejects, is dropped from the model with only a warning, and the file would otherwise read as one without AMI.

The Executable line is then taken from the parsed rx_input. The reader requires exactly one line, for Linux, gcc
and 64 bits, naming prelock_rx.so and prelock_rx.ami, and no [Algorithmic Model] in any other model. It parses
the .ami file that the line names with pyibis-ami's AMI parser, from ami/ by default (--ami-folder), and fails on
a parse error or warning or if GetWave_Exists is not True. `make ibis` prints the line it read as ``executable``.

Tests
-----

`make unit` runs `make ibis` before pytest, so CI regenerates the model from fresh transistor runs each time.

- tests/test_ibis_model.py holds the regenerated and the committed model within 10% of the fresh runs at each
  corner, holds [R Series] and C_comp to the runs within 0.1%, and compares the committed file with the regenerated
  one value by value. It also shows that the model without its series element misses by over 100% at every corner.
- tests/test_ibis_reader.py checks the reader on tests/cases/ibis_known.ibs against the closed form of an R and C
  pair, with a package, in every column. A doubled or halved [R Series] or a doubled C_comp must miss the 10%
  limit, and a swapped min and max column must show. Garbled numbers, a missing [End], an unknown model type, a
  misplaced keyword and a series mapping to a missing model must fail. It also pins the list of keywords that
  pyibis-ami skips.
- tests/test_ibis_corner.py runs the bench's decks on an ideal front end (tests/cases/ibis_ideal_cells.sp) and
  expects 100 ohm, 158 fF, the closed-form impedance at 4 GHz and diode currents of the right sign on each rail.
  It also checks the fits on synthetic runs at 1, 2 and 0.5 times their values, and that missing or garbled run
  files fail.
- tests/test_ibis_link.py reads the Executable line of the committed and the regenerated file and checks the
  names against the Makefile and ami/. It copies the .ibs, build/ami/prelock_rx.so and ami/prelock_rx.ami into
  one folder, finds the other two files from the parsed line and runs AMI_Init through pyibis-ami's AMIModel.
  A missing block, line or end keyword, a second line, a line without bits, a 32-bit or Windows line, one file
  name or the two swapped, another library name, a parameter file without the .ami extension, Executable_Rx, a
  misspelt keyword and a block in the Series model must fail. So must a missing .ami file, a truncated or
  unbalanced one and one with GetWave_Exists False.

A halved C_comp moves the typical impedance by only 9.4%, inside the 10% limit, so the model test holds C_comp to
the AC fit directly.

`make ibis` took 5.3 s of user and 0.6 s of system time on the working tree of commit 704e25f with the
Executable line added. The four test files took 5.4 s and 2.5 s, of which tests/test_ibis_link.py adds about
2.2 s and 1.8 s. If `signoff run` also runs the bench at the three corners, that adds about 4 CPU seconds.

Using the model
---------------

- Connect the pair as [Diff Pin] 1 and 2. The simulator must support [Series Pin Mapping] and Series models, so
  that the 100 ohm termination sits between the pins. A tool that ignores them shows an open end.
- Add the package and channel. The file's [Package] is zero, and the link's substrate trace is the channel's.
- Set the common mode at the transmitter. The model has no DC path for it, as the cell has none.
- Take typ, min and max as the three corners above. At min the termination is 120 ohm and each pin 178.5 fF.
- For a channel simulation with AMI, place prelock_rx.so and prelock_rx.ami in the folder that holds
  prelock_rx.ibs, under these names. The library is the build/ami/prelock_rx.so of `make ami`, built on Linux
  x86-64 with g++. The simulator finds both through the Executable line of rx_input, the model of pins 1 and 2.

The model holds neither the cell's common-mode return nor the samplers' kickback. For the common mode the cell
gives 25 ohm in series with the 1 pF centre tap, which the model leaves out, so a common-mode study needs the
transistor front end.

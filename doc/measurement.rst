Measurement package
===================

The package ``raslna28/`` turns what the testbenches write into the figures that ``signoff``
compares with the specification's limits. The posts (``rfpost``, ``tranpost``,
``amplifier_post`` and ``device_noise``) run as ``python3 -m raslna28.NAME`` after each run and
read the files in its folder. Each reader checks its file fully and raises a
``MeasurementError`` that names the file and, where it can, the line, so a damaged file stops
the post instead of giving a figure.

.. list-table:: Readers
   :header-rows: 1

   * - Reader
     - File
     - Written by
   * - ``rawfile.read_raw``, ``rawfile.read_plot``
     - ngspice ASCII raw file (``noise.raw``, ``settle.raw``)
     - ``write`` with ``set filetype=ascii`` in ``benches/rf.sp``, ``benches/tran.sp`` and the block testbenches
   * - ``touchstone.read_two_port``
     - two-port Touchstone 1.0 file (``rf.s2p``)
     - ``wrs2p`` in ``benches/rf.sp``
   * - ``netlist.read_netlist``
     - SPICE netlist of the run (``$SIGNOFF_NETLIST``) or the extracted core
     - ``signoff``, from ``spice/`` or from Magic's extraction
   * - ``tranpost.bipolar_terminals``
     - ngspice's expanded listing (``netlist.lst``)
     - ``listing`` in ``benches/tran.sp``

Raw files
---------

``read_raw`` returns every plot of the file, and ``read_plot`` the only one or the one named.
A plot keeps its vectors by name, as float arrays when its flags say real and complex arrays when
they say complex. Vector names are split from their index and type at tabs, because the noise
plot holds names with spaces (the rppd parts, such as ``onoise_n.xlna.xcore.x0.nr1_body thermal
noise``). The reader checks the header counts, the point index that opens each point, every
value, and that every value is finite. A binary file, a file cut short, a garbled value, a
header without data and any text after the last plot are each rejected with a message that
names the line, the point or the missing section.

Touchstone files
----------------

``read_two_port`` scans the text before scikit-rf reads it and compares the two afterwards.
scikit-rf reads a file without an option line as GHz and silently drops points whose frequency
goes backwards, so the scan requires exactly one option line, nine numbers a record, finite
values and a rising frequency. It then requires that scikit-rf holds the same points, two ports
and the reference resistance of the option line.

Trial of spicelib's raw reader
------------------------------

spicelib's ``RawRead`` reads LTspice, QSPICE, ngspice and Xyce raw files in both formats. It was
tried as a replacement for ``rawfile.py``, with spicelib 1.6.4 from PyPI in a separate
environment outside the repository. Each file was read with ``RawRead(path, traces_to_read="*",
dialect="ngspice")`` and every vector was compared with ``read_raw``'s by name, dtype, length and
``numpy.array_equal``. The real noise plot came from ``make check layout`` followed by ``signoff
sim signoff/raslna28.toml rf --corner tt`` (extracted core, tt). It holds 1297 vectors of 41
points from 26 to 30 GHz, with the totals of 26 npn13G2 and 54 rppd devices and 324 names that
contain spaces. A small RC deck (1 kohm in series, 3 kohm and 1 pF to ground) was run with
``ngspice -b`` to write its noise, AC and transient plots once binary and once ASCII.

.. list-table:: RawRead 1.6.4 against ``read_raw``
   :header-rows: 1

   * - File
     - RawRead
     - ``read_raw``
   * - ``noise.raw`` of the rf testbench
     - every name and every value equal, real, frequency in Hz
     - reads
   * - ``nf_3db``, ``nf_low_edge``, ``feed_hier``, ``feed_flat``, ``noise_summary_only``, ``vce_settle`` (``tests/cases/``)
     - every value equal, but only with ``dialect="ngspice"`` given, because their header names no simulator
     - reads
   * - RC deck, ASCII noise, AC and transient
     - every value equal, complex for AC
     - reads
   * - RC deck, binary noise, AC and transient
     - reads, within 2.4e-16 of full scale of the ASCII values
     - rejects binary
   * - binary noise plot cut 100 bytes short
     - ``SpiceReadException``, not enough data in the binary section
     - rejects binary
   * - ``raw_garbled.raw``
     - bare ``ValueError`` from ``float()``, no line
     - ``RawFileError``, line 29
   * - ``raw_truncated.raw``
     - ``SpiceReadException``, end of file too early, no point
     - ``RawFileError``, point 3 of 7
   * - ``raw_header_only.raw``
     - no error, zero plots
     - ``RawFileError``, ends before ``Values:``
   * - ``nf_3db.raw`` with ``No. Points`` lowered from 7 to 5
     - no error, 5 points, the other 2 ignored
     - ``RawFileError``, text after the plot
   * - ``nf_3db.raw`` with one value made ``nan``
     - no error, reads the NaN
     - ``RawFileError``, value not finite
   * - ``series_r.s2p``
     - ``SpiceReadException``, unrecognized encoding
     - ``RawFileError``, expected ``Title:``

A thin adapter was then written in a copy of the tree, in which ``read_raw`` called ``RawRead``,
turned its exceptions and an empty result into ``RawFileError``, and kept the finite check.
``python3 -m pytest -q tests`` in that copy, with requirements.txt and spicelib 1.6.4 installed,
gave 116 passed and 5 failed. Every test on good files passed, including those that run ngspice.
The five failures were the garbled, truncated and header-only cases of ``test_rawfile.py``,
``test_not_a_raw_file`` and ``test_garbled_noise_raw_fails``, whose expected messages give the
line, point or missing section that spicelib does not report.

spicelib is not adopted, and ``rawfile.py`` is kept unchanged. spicelib reads the noise plot
with its per-device vectors exactly, but it reports a damaged file without the line or point,
and it accepts three damaged files without any error. A header without data reads as no plot, a
header that undercounts its points reads short, and a NaN is read as a value. The adapter turns
the first and the last into errors, but not the second. Restoring the tests' messages and the
point count would mean parsing the file again beside spicelib, which is what the project's own
reader does. The testbenches write ASCII, so spicelib's binary support is not needed.

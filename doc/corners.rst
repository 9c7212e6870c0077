Crossed corners
===============

The locked corners pair low supply with cold and high supply with hot, and
they keep the resistor and capacitor corners with the process corner (high
with ss, low with ff). The specification's ranges (1.62 to 1.98 V, 0 to 70 C,
every process corner, res and cap low or high) allow other crossings too. We
run six of them once, outside CI, with the shortest bench of each block, and
record the result here, failures included.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd
     - temp
     - res and cap
   * - ff_lowvdd_hot
     - ff
     - 1.62 V
     - 70 C
     - typical
   * - ss_highvdd_cold
     - ss
     - 1.98 V
     - 0 C
     - typical
   * - sf_highvdd_hot
     - sf
     - 1.98 V
     - 70 C
     - typical
   * - fs_highvdd_hot
     - fs
     - 1.98 V
     - 70 C
     - typical
   * - ss_lowrc_cold
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_highrc_hot
     - ff
     - 1.98 V
     - 70 C
     - high

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - what it shows
   * - s2i_register, copy_bus, readout
     - ``loop``
     - phase margin of the coarse and fine loops, and the overdrive of every
       data switch at its highest node
   * - input_cell
     - ``pattern``
     - the whole bank writes and reads four codes, and the input cell reads
       code 0 one transfer after code 255
   * - bias_gen
     - ``bias`` (benches/crossed/bias.sp)
     - vbp, vcasp, vcasn, vref and vbr, and Vds - Vdsat of every bias_gen
       device and of a register's PMOS source and cascode while it samples
       full scale, at the operating point

The configuration is benches/crossed/crossed.toml, of kind models, with the
same cells as the bank's own and these corners in place of the locked ones.
It holds no rows, so nothing is judged. It stays out of signoff/ because CI
runs every configuration there. ``make crossed`` runs the three benches at
the six corners with ``signoff sim`` into build/crossed (its log is
build/crossed.log) and prints the table below with benches/crossed/table.py.

The bias deck reads Vdsat from the BSIM4 operating point of each device
(``@m.xbank.xbias.xmn0.msky130_fd_pr__nfet_01v8[vdsat]``). This works
because the schematic netlists keep their device names. ngspice reads a dot
after ``$device`` as part of the variable's name, so the deck splices the
name from two variables.

Results
-------
From ``make crossed`` on this tree (the phase timing with the clamp to
vref and the early turn-on), 2026-12-20, with every block as a
schematic (the crossed configuration does not take the drawn core, because
the bias deck reads device operating points by their schematic names). The
limits in the first column are the specification's rows and the plan's
0.15 V of switch overdrive, given for reference.

.. code-block:: text

   ==========================================  =============  ===============  ==============  ==============  =============  =============
   figure                                      ff_lowvdd_hot  ss_highvdd_cold  sf_highvdd_hot  fs_highvdd_hot  ss_lowrc_cold  ff_highrc_hot
   ==========================================  =============  ===============  ==============  ==============  =============  =============
   pattern error (% FS, spec at most 3.5)      0.232          0.349            0.313           0.401           0.451          0.511
   code 0 after 255 (% FS)                     1.26           0.904            1.06            1.47            0.671          1.48
     of which the source's 10 Mohm             0.94           0.857            0.935           0.917           0.715          1.08
   icode at full scale (V)                     0.107          0.102            0.107           0.104           0.0778         0.132
   coarse loop, Mc at J_c + FS (deg, spec 45)  89             88.9             89.1            89              88.1           89.3
   coarse loop, Mc at J_c - FS (deg, spec 45)  90             88.3             90              89.4            88             90
   fine loop (deg, spec 45)                    90             90               90              90              89.9           90
   highest switched node (V)                   0.649          0.712            0.645           0.704           0.711          0.65
   overdrive sc (V, plan 0.15)                 0.45           0.543            0.833           0.605           0.201          0.79
   overdrive sf (V, plan 0.15)                 0.545          0.614            0.915           0.695           0.263          0.896
   overdrive bus (V, plan 0.15)                0.446          0.54             0.83            0.602           0.192          0.788
   overdrive ld (V, plan 0.15)                 0.442          0.537            0.828           0.599           0.184          0.785
   overdrive rd (V, plan 0.15)                 0.41           0.51             0.782           0.559           0.152          0.769
   vbp (V)                                     0.593          0.764            0.764           0.983           0.404          0.953
   vcasp (V)                                   0.307          0.416            0.406           0.649           0.159          0.652
   vcasn (V)                                   0.863          0.929            0.863           0.933           0.927          0.865
   vref (V)                                    0.513          0.608            0.511           0.567           0.599          0.521
   vbr (V)                                     0.593          0.764            0.764           0.983           0.404          0.953
   least bias_gen Vds - Vdsat (V)              -0.138         0.104            0.0743          0.022           -0.109         0.0855
   register source Vds - Vdsat (V)             0.101          0.199            0.188           0.137           0.11           0.118
   register cascode Vds - Vdsat (V)            0.131          0.48             0.489           0.373           0.225          0.458
   least bias_gen device                       xmpnc          xmf              xmn2            xmp0c           xmn2           xmpn
   ==========================================  =============  ===============  ==============  ==============  =============  =============

Every block works at every crossed corner. The pattern bench stays within
0.52 % FS of its 3.5 % FS row, every loop has at least 88 degrees of phase
margin, and every data switch has at least 0.15 V of overdrive (0.15 V for
rd and 0.18 V for ld at ss_lowrc_cold, the tightest). The failures are
these:

- In bias_gen the cascode of the vcasn feed (xmpnc) runs in triode at
  ff_lowvdd_hot (0.14 V short of Vdsat), and the vcasp mirror (xmn2) at
  ss_lowrc_cold (0.11 V short). The same deck, run once at the locked
  corners, shows xmn2 in triode at slow_cold and sf_cold (0.13 V short) and
  xmpnc at fs_cold (0.15 V short). vcasn is set by its NMOS diode and vcasp
  by its PMOS diode, so both lines keep their levels, and the register's
  source and cascode stay saturated (below), but these two bias devices do
  not act as current sources at the cold and low-supply corners. This is
  written down as found and not mended yet.

  The table predates the quasi-floating-gate source of vcasn, which took
  the place of xmpn and xmpnc. The bias deck, run once since at
  ff_lowvdd_hot with the new source (schematic blocks), reads vcasn at
  0.889 V, the new devices with at least 0.19 V to spare (xmqr; the units
  xmqn0 to xmqn5 0.65 V, the replica sink xmn4 1.02 V), and xmn2 0.03 V
  short of Vdsat. The other crossed corners were not rerun.
- The input cell sources 0.67 to 1.48 % FS one transfer after code 255 to 0,
  more than 1 % FS at four of the six corners. Most of it is the source's
  own 10 Mohm at the cell's input level (0.72 to 1.08 % FS). The input level
  follows res_high_po through the vg replica, so it is highest at
  ff_highrc_hot and lowest at ss_lowrc_cold, where icode falls to 0.078 V at
  full scale.

The register's PMOS source keeps at least 0.10 V above Vdsat at every crossed
corner (ff_lowvdd_hot is the tightest), and its cascode at least 0.13 V.

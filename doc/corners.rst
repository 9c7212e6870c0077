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
From ``make crossed`` on the schematic, 2026-12-20. The limits in the first
column are the specification's rows and the plan's 0.15 V of switch
overdrive, given for reference.

.. code-block:: text

   ==========================================  =============  ===============  ==============  ==============  =============  =============
   figure                                      ff_lowvdd_hot  ss_highvdd_cold  sf_highvdd_hot  fs_highvdd_hot  ss_lowrc_cold  ff_highrc_hot
   ==========================================  =============  ===============  ==============  ==============  =============  =============
   pattern error (% FS, spec at most 3.5)      0.242          0.389            0.494           0.511           0.316          0.544
   code 0 after 255 (% FS)                     1.25           0.934            1.09            1.39            0.703          1.45
     of which the source's 10 Mohm             0.963          0.876            0.96            0.943           0.722          1.12
   icode at full scale (V)                     0.112          0.106            0.112           0.109           0.0792         0.14
   coarse loop, Mc at J_c + FS (deg, spec 45)  88.4           88.4             88.4            88.6            88.7           88.4
   coarse loop, Mc at J_c - FS (deg, spec 45)  90             87.6             90              89.6            86.4           90
   fine loop (deg, spec 45)                    89.7           89.7             89.7            89.7            89.5           89.7
   highest switched node (V)                   0.675          0.737            0.667           0.731           0.763          0.672
   overdrive sc (V, plan 0.15)                 0.392          0.49             0.763           0.537           0.13           0.75
   overdrive sf (V, plan 0.15)                 0.475          0.569            0.846           0.626           0.208          0.834
   overdrive bus (V, plan 0.15)                0.387          0.487            0.76            0.534           0.114          0.748
   overdrive ld (V, plan 0.15)                 0.383          0.484            0.758           0.53            0.0955         0.746
   overdrive rd (V, plan 0.15)                 0.406          0.507            0.778           0.555           0.147          0.765
   vbp (V)                                     0.585          0.757            0.755           0.973           0.401          0.941
   vcasp (V)                                   0.358          0.477            0.478           0.71            0.145          0.713
   vcasn (V)                                   0.866          0.933            0.868           0.938           0.929          0.87
   vref (V)                                    0.581          0.651            0.579           0.634           0.65           0.583
   vbr (V)                                     0.585          0.757            0.755           0.973           0.401          0.941
   least bias_gen Vds - Vdsat (V)              -0.1           0.114            0.0831          0.0391          -0.0674        0.0217
   register source Vds - Vdsat (V)             0.0502         0.14             0.119           0.0754          0.117          0.0546
   register cascode Vds - Vdsat (V)            0.117          0.481            0.481           0.357           0.147          0.472
   least bias_gen device                       xmpnc          xmpn             xmpn            xmpn            xmpnc          xmpn
   ==========================================  =============  ===============  ==============  ==============  =============  =============

Every block works at every crossed corner. The pattern bench stays within
0.55 % FS of its 3.5 % FS row and every loop has at least 86 degrees of phase
margin. The failures are these:

- At ss_lowrc_cold the switches at the highest nodes have 0.10 V (ld),
  0.11 V (bus) and 0.13 V (sc) of overdrive, short of the plan's 0.15 V. The
  locked slow_cold corner has the same figures, because res and cap do not
  move the operating point of these nodes.
- In bias_gen the cascode of the vcasn feed (xmpnc) runs in triode at
  ff_lowvdd_hot (0.10 V short of Vdsat) and at ss_lowrc_cold (0.07 V short),
  and at ss_lowrc_cold the vcasp mirror (xmn2) sits at the edge of saturation
  (3 mV short). The vcasn feed then loses its cascode, and at
  ff_lowvdd_hot its source (xmpn) is 12 mV short as well. vcasn itself is
  set by its NMOS diode and moves little (0.87 and 0.93 V). The bias deck run by hand at the locked corners shows the same at
  slow_cold and fs_cold (xmpnc 0.07 and 0.11 V short), so the crossings add
  no new case here.
- The input cell sources 0.70 to 1.45 % FS one transfer after code 255 to 0,
  more than 1 % FS at four of the six corners. Most of it is the source's
  own 10 Mohm at the cell's input level (0.72 to 1.12 % FS). The input level
  follows res_high_po through the vg replica, so it is highest at
  ff_highrc_hot and lowest at ss_lowrc_cold, where icode falls to 0.079 V at
  full scale.

The register's PMOS source keeps at least 0.05 V above Vdsat at every crossed
corner (ff_lowvdd_hot is the tightest), and its cascode at least 0.12 V.

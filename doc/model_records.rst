.. ---------------------------------------------------------------------------
.. model_records.rst  long model records at every corner
.. ---------------------------------------------------------------------------

.. written by moorgainstage.modelrecords (make model-linearity, model-spectrum and
   model-rate); do not edit

===========================
moorgainstage model records
===========================

These records are too long for CI, so they use the error-and-noise model, fitted
at each corner from that corner's block benches on the extracted core. Every
figure here comes from the model. A record that has not been run has no section.

.. record linearity
1 Full-scale linearity
----------------------

Run of ``make model-linearity`` on commit 0a40a35 with uncommitted changes,
2026-12-25, exit status 0: 4 of 4 corners fitted, 0 missed.

A ramp of 1024 points from -0.25 to +0.25 V goes through the model at 5 MS/s.
The INL is the largest deviation from the best-fit line, in LSB of the 10-bit
ADC over the 1 V output, against 0.5 LSB.

The results are listed in the following table.

=======  ========  =========  ===================  ==============  ======
Corner   INL (mV)  INL (LSB)  From 2 x input (mV)  Gain error (%)  Status
=======  ========  =========  ===================  ==============  ======
tt       0.0027    0.0028     0.6834               -0.0363         met
ss_cold  0.0027    0.0028     0.6516               -0.0311         met
ss_hot   0.0112    0.0115     0.8435               -0.0643         met
ff_hot   0.0044    0.0045     0.7753               -0.0531         met
=======  ========  =========  ===================  ==============  ======

.. record spectrum
2 Spectrum near half the sample rate
------------------------------------

Run of ``make model-spectrum`` on commit 0a40a35 with uncommitted changes,
2026-12-25, exit status 0: 4 of 4 corners fitted, 0 missed.

A coherent full-scale sine of 8191 cycles in 16384 samples at 5 MS/s, just
below half the sample rate, goes through the model. The SFDR is held against
the stretch goal of 70 dB.

The results are listed in the following table.

=======  =========  ==================  ======
Corner   SFDR (dB)  Largest spur (bin)  Status
=======  =========  ==================  ======
tt       109.25     8189                met
ss_cold  109.32     8189                met
ss_hot   97.06      8189                met
ff_hot   105.18     8189                met
=======  =========  ==================  ======

.. record rate
3 Settling error against sample rate
------------------------------------

Run of ``make model-rate`` on commit 0a40a35 with uncommitted changes,
2026-12-25, exit status 0: 4 of 4 corners fitted, 0 missed.

The settling error of a full-scale step at the end of the amplify phase, in %
of full scale, is held against 0.05 %. The fastest rate met is the last of an
unbroken run from 5 MS/s, and the status is that of 10 MS/s.

The results are listed in the following table.

=======  ========  ========  ========  =========  ========  =========  ========  ===========  ======
Corner   5 MS/s    7.5 MS/s  10 MS/s   12.5 MS/s  15 MS/s   17.5 MS/s  20 MS/s   Fastest met  Status
=======  ========  ========  ========  =========  ========  =========  ========  ===========  ======
tt       1.22e-13  4.48e-12  1.85e-09  3.56e-06   8.59e-05  1.63e-04   6.66e-03  20           met
ss_cold  2.83e-13  1.26e-10  2.13e-07  1.85e-05   3.62e-04  3.03e-03   1.49e-02  20           met
ss_hot   1.73e-07  9.02e-05  1.59e-03  4.97e-02   1.27e-02  4.02e-01   1.08e+00  15           met
ff_hot   9.26e-08  3.80e-05  4.34e-03  3.48e-02   3.80e-02  3.83e-01   2.99e-01  15           met
=======  ========  ========  ========  =========  ========  =========  ========  ===========  ======

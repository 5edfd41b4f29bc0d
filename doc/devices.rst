Devices and wire loads
======================

Every transistor is an ASAP7 FinFET (BSIM-CMG through OSDI) with a drawn length of 21 nm, sized by its fin count. Each device line also gives its source and drain junctions, because the kit's model cards leave the junction section empty and BSIM-CMG then gives a drain no junction capacitance at all.

Junction areas
--------------

The areas and perimeters come from the fin count and the kit's pitches.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - fin pitch
     - 27 nm
     - ``fpitch`` of the kit's model cards
   * - source or drain length
     - 33 nm
     - the kit's 54 nm gate pitch (ASAP7 design rule manual) less the 21 nm drawn length
   * - ``asej``, ``adej``
     - nfin x 27 nm x 33 nm (891e-18 m2 a fin)
     -
   * - ``psej``, ``pdej``
     - 2 x (nfin x 27 nm + 33 nm)
     -

The junction parameters themselves stay at BSIM-CMG's defaults, since the cards set none of them: ``CJS`` 5e-4 F/m2, ``CJSWS`` 5e-10 F/m, ``PBS`` 1 V and ``MJS`` 0.5, with the drain side equal to the source side. At zero bias a fin then adds about 27 aF of sidewall and 0.45 aF of area capacitance to each of its junctions, and each device about 33 aF more, so the sidewall term dominates. A two-fin inverter at tt shows cjdt of 75 and 85 aF (n and p) at 0.35 V.

``tests/test_junction_areas.py`` fails on any device line in ``circuits/`` or in a bench deck that lacks one of the four parameters or whose value differs from the rule above. It evaluates a fin count given as an expression with the subcircuit's parameter names.

Wire loads
----------

Every local net carries ``cwire`` (0.15 fF at every corner of the limits file). A net that spans lanes carries a load estimated from its length instead.

The RX clock spine runs from the shared clock path, placed at the centre of the eight lanes, to every lane's delay line. At a lane pitch of 50 um each half of the spine is 200 um long out to the fourth lane. It is routed on M7 at the kit's first wide width (0.16 um). The per-layer figures of the kit's stock flow give M7 12.5 ohm/um at its minimum width of 0.032 um, so 2.5 ohm/um at 0.16 um, and 0.147 fF/um at minimum width, taken as 0.2 fF/um for the wider wire. Each half is therefore 500 ohm and 40 fF.

``rx_clock`` models each spine phase as one half of the spine in a pi (40 fF, 500 ohm x rfactor, 40 fF), with the loads of all eight lanes at its far end, where the lane under test is placed. This is pessimistic for the near lanes. The spine's capacitance scales with ``cwire`` / 0.15 fF, so a run with doubled wire loads doubles it too.

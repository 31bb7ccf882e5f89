Floorplan
=========

.. Written by doc/floorplan.py from build/layout; do not edit by hand.

The top level is not drawn yet. Its route capacitors come from this floorplan
of the drawn leaves, each at its place below with its port labels where its
layout script puts them, and the calibration logic as the flow's 60 x 60 um
block with its pins at the middle of its left side. Each net between leaves
takes the half perimeter of its pins' bounding box as its length, and
0.09 fF/um, a 0.3 um route on metal2 or metal3 over field with a
margin for vias. Supplies are left out.

Leaves
------

.. list-table::
   :header-rows: 1

   * - Instance
     - Leaf
     - Size (um)
     - Lower left (um)
     - Orientation
   * - xfb
     - fbnet
     - 32.7 x 30.3
     - 15.0, 191.0
     - as drawn
   * - xsw
     - inswitch
     - 25.4 x 17.7
     - 15.0, 170.0
     - MX
   * - xamp
     - opamp
     - 108.9 x 77.9
     - 50.0, 151.0
     - as drawn
   * - xgm
     - gmref
     - 164.4 x 61.4
     - 80.0, 8.0
     - as drawn
   * - xdrv
     - trimdrive
     - 43.4 x 5.8
     - 20.0, 0.0
     - as drawn
   * - xlad
     - ladder
     - 64.0 x 86.0
     - 9.0, 8.0
     - as drawn
   * - xcol
     - collectors
     - 200.8 x 25.2
     - 0.0, 100.0
     - as drawn
   * - xmir
     - compmirror
     - 141.4 x 13.0
     - 0.0, 131.0
     - as drawn
   * - xcmp
     - comparator
     - 31.6 x 20.1
     - 165.0, 160.0
     - as drawn
   * - xbclk
     - digbuf
     - 3.0 x 5.5
     - 205.0, 130.0
     - as drawn
   * - xbrst
     - digbuf
     - 3.0 x 5.5
     - 225.0, 130.0
     - as drawn

Routes
------

.. list-table::
   :header-rows: 1

   * - Net
     - Pins
     - Length (um)
     - Capacitance (fF)
   * - AM
     - xamp, xsw
     - 42.7
     - 3.84
   * - AP
     - xamp, xsw
     - 45.2
     - 4.06
   * - AZ
     - logic, xsw
     - 177.6
     - 15.98
   * - CAL
     - logic, xsw
     - 180.2
     - 16.22
   * - CLKBUF
     - logic, xbclk
     - 51.7
     - 4.65
   * - CMP
     - logic, xcmp
     - 25.2
     - 2.27
   * - D1
     - xamp, xmir
     - 51.3
     - 4.61
   * - D2
     - xamp, xmir
     - 116.9
     - 10.52
   * - GA0
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GA1
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GA2
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GA3
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GA4
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GA5
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GA6
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GA7
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GA8
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GA9
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GA10
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GA11
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GB0
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GB1
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GB2
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GB3
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GB4
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GB5
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GB6
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GB7
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GB8
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GB9
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GB10
     - xdrv, xlad
     - 2.8
     - 0.25
   * - GB11
     - xdrv, xlad
     - 2.8
     - 0.25
   * - LA
     - xcol, xlad
     - 92.8
     - 8.36
   * - LB
     - xcol, xlad
     - 103.2
     - 9.29
   * - MA
     - xcol, xmir
     - 63.4
     - 5.70
   * - MB
     - xcol, xmir
     - 75.8
     - 6.82
   * - NT4
     - xfb, xsw
     - 7.0
     - 0.63
   * - NT8
     - xfb, xsw
     - 10.0
     - 0.90
   * - NT16
     - xfb, xsw
     - 15.3
     - 1.38
   * - NT32
     - xfb, xsw
     - 18.3
     - 1.64
   * - OUT
     - xamp, xcmp, xfb, xsw
     - 157.6
     - 14.18
   * - PT4
     - xfb, xsw
     - 3.7
     - 0.34
   * - PT8
     - xfb, xsw
     - 5.3
     - 0.48
   * - PT16
     - xfb, xsw
     - 4.7
     - 0.42
   * - PT32
     - xfb, xsw
     - 6.4
     - 0.57
   * - REF
     - xcmp, xfb, xgm, xsw
     - 389.3
     - 35.03
   * - RSTBUF
     - logic, xbrst
     - 71.7
     - 6.45
   * - STROBE
     - logic, xcmp
     - 54.3
     - 4.88
   * - TRIM0
     - logic, xdrv
     - 325.4
     - 29.29
   * - TRIM1
     - logic, xdrv
     - 329.0
     - 29.61
   * - TRIM2
     - logic, xdrv
     - 332.7
     - 29.94
   * - TRIM3
     - logic, xdrv
     - 336.3
     - 30.26
   * - TRIM4
     - logic, xdrv
     - 339.9
     - 30.59
   * - TRIM5
     - logic, xdrv
     - 343.5
     - 30.92
   * - TRIM6
     - logic, xdrv
     - 347.1
     - 31.24
   * - TRIM7
     - logic, xdrv
     - 350.8
     - 31.57
   * - TRIM8
     - logic, xdrv
     - 354.4
     - 31.89
   * - TRIM9
     - logic, xdrv
     - 358.0
     - 32.22
   * - TRIM10
     - logic, xdrv
     - 361.6
     - 32.55
   * - TRIM11
     - logic, xdrv
     - 365.2
     - 32.87
   * - VBP
     - xamp, xgm, xmir
     - 271.2
     - 24.41
   * - VBT
     - xgm, xlad
     - 66.6
     - 6.00
   * - VCN
     - xcol, xmir
     - 41.9
     - 3.77

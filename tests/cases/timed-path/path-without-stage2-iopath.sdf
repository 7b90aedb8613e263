// Written by OpenSTA 3.1.0 through flow/timed_path.tcl for hd-coupled-tt-sigma.lib, then the one IOPATH
// of stage2 (inv_1, A to Y) was deleted.
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "timed_path")
 (DATE "Mon Dec 21 15:00:09 2026")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "timed_path")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT in stage1/A (0.0000::0.0000))
    (INTERCONNECT stage1/Y stage2/A (0.0008::0.0008) (0.0008::0.0008))
    (INTERCONNECT stage2/Y stage3/A (0.0008::0.0008) (0.0008::0.0008))
    (INTERCONNECT stage3/Y stage4/A (0.0011::0.0011) (0.0011::0.0011))
    (INTERCONNECT stage4/Y stage5/B (0.0008::0.0008) (0.0008::0.0008))
    (INTERCONNECT stage5/Y out (0.0019::0.0019) (0.0019::0.0019))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xnor2_1")
  (INSTANCE stage1)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b1
     (IOPATH A Y (0.1759::0.1759) (0.1787::0.1787)))
    (COND B == 1'b0
     (IOPATH A Y (0.2470::0.2470) (0.1139::0.1139)))
    (COND A == 1'b1
     (IOPATH B Y (0.0000::0.0000)))
    (COND A == 1'b0
     (IOPATH B Y (0.0000::0.0000)))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE stage2)
  (DELAY
   (ABSOLUTE
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE stage3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1247::0.1353) (0.1057::0.1057))
    (IOPATH B Y (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xnor2_1")
  (INSTANCE stage4)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b1
     (IOPATH A Y (0.1829::0.1829) (0.1728::0.1728)))
    (COND B == 1'b0
     (IOPATH A Y (0.2421::0.2421) (0.1211::0.1211)))
    (COND A == 1'b1
     (IOPATH B Y (0.0000::0.0000)))
    (COND A == 1'b0
     (IOPATH B Y (0.0000::0.0000)))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE stage5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0000::0.0000))
    (IOPATH B Y (0.1836::0.1879) (0.1412::0.1733))
   )
  )
 )
)

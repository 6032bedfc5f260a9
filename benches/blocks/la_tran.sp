* la: 20 mV pp PRBS7 at 1 Gb/s and a 100 mV mean step through the input coupling
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/bias.spice
.include ../../build/netlist/la_stage.spice
.include ../../build/netlist/la_dcoc.spice
.include ../../spice/la.spice
.param vdd=1.2
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
ibias vdd nb 100u
rbias vdd nb 1meg
xbias nb vbn vbp vdd 0 bias

* differential PRBS7, 20 mV pp, 150 ps edges, on the EQ output level
vdp dp 0 pwl(
+ 0.000n 5.0m 1.000n 5.0m 1.150n -5.0m 7.000n -5.0m 7.150n 5.0m 8.000n 5.0m 8.150n -5.0m
+ 13.000n -5.0m 13.150n 5.0m 15.000n 5.0m 15.150n -5.0m 19.000n -5.0m 19.150n 5.0m
+ 20.000n 5.0m 20.150n -5.0m 21.000n -5.0m 21.150n 5.0m 22.000n 5.0m 22.150n -5.0m
+ 25.000n -5.0m 25.150n 5.0m 29.000n 5.0m 29.150n -5.0m 31.000n -5.0m 31.150n 5.0m
+ 32.000n 5.0m 32.150n -5.0m 35.000n -5.0m 35.150n 5.0m 36.000n 5.0m 36.150n -5.0m
+ 37.000n -5.0m 37.150n 5.0m 39.000n 5.0m 39.150n -5.0m 41.000n -5.0m 41.150n 5.0m
+ 44.000n 5.0m 44.150n -5.0m 45.000n -5.0m 45.150n 5.0m 46.000n 5.0m 46.150n -5.0m
+ 47.000n -5.0m 47.150n 5.0m 48.000n 5.0m 48.150n -5.0m 50.000n -5.0m 50.150n 5.0m
+ 55.000n 5.0m 55.150n -5.0m 56.000n -5.0m 56.150n 5.0m 57.000n 5.0m 57.150n -5.0m
+ 61.000n -5.0m 61.150n 5.0m 64.000n 5.0m 64.150n -5.0m 67.000n -5.0m 67.150n 5.0m
+ 68.000n 5.0m 68.150n -5.0m 70.000n -5.0m 70.150n 5.0m 71.000n 5.0m 71.150n -5.0m
+ 73.000n -5.0m 73.150n 5.0m 75.000n 5.0m 75.150n -5.0m 76.000n -5.0m 76.150n 5.0m
+ 78.000n 5.0m 78.150n -5.0m 79.000n -5.0m 79.150n 5.0m 80.000n 5.0m 80.150n -5.0m
+ 81.000n -5.0m 81.150n 5.0m 83.000n 5.0m 83.150n -5.0m 84.000n -5.0m 84.150n 5.0m
+ 88.000n 5.0m 88.150n -5.0m 89.000n -5.0m 89.150n 5.0m 91.000n 5.0m 91.150n -5.0m
+ 94.000n -5.0m 94.150n 5.0m 96.000n 5.0m 96.150n -5.0m 97.000n -5.0m 97.150n 5.0m
+ 98.000n 5.0m 98.150n -5.0m 100.000n -5.0m 100.150n 5.0m 101.000n 5.0m 101.150n -5.0m
+ 102.000n -5.0m 102.150n 5.0m 105.000n 5.0m 105.150n -5.0m 106.000n -5.0m 106.150n 5.0m
+ 109.000n 5.0m 109.150n -5.0m 111.000n -5.0m 111.150n 5.0m 113.000n 5.0m 113.150n -5.0m
+ 115.000n -5.0m 115.150n 5.0m 116.000n 5.0m 116.150n -5.0m 117.000n -5.0m 117.150n 5.0m
+ 118.000n 5.0m 118.150n -5.0m 119.000n -5.0m 119.150n 5.0m 120.000n 5.0m 120.150n -5.0m
+ 121.000n -5.0m 121.150n 5.0m 128.000n 5.0m 128.150n -5.0m 134.000n -5.0m 134.150n 5.0m
+ 135.000n 5.0m 135.150n -5.0m 140.000n -5.0m 140.150n 5.0m 142.000n 5.0m 142.150n -5.0m
+ 146.000n -5.0m 146.150n 5.0m 147.000n 5.0m 147.150n -5.0m 148.000n -5.0m 148.150n 5.0m
+ 149.000n 5.0m 149.150n -5.0m 152.000n -5.0m 152.150n 5.0m 156.000n 5.0m 156.150n -5.0m
+ 158.000n -5.0m 158.150n 5.0m 159.000n 5.0m 159.150n -5.0m 162.000n -5.0m 162.150n 5.0m
+ 163.000n 5.0m 163.150n -5.0m 164.000n -5.0m 164.150n 5.0m 166.000n 5.0m 166.150n -5.0m
+ 168.000n -5.0m 168.150n 5.0m 171.000n 5.0m 171.150n -5.0m 172.000n -5.0m 172.150n 5.0m
+ 173.000n 5.0m 173.150n -5.0m 174.000n -5.0m 174.150n 5.0m 175.000n 5.0m 175.150n -5.0m
+ 177.000n -5.0m 177.150n 5.0m 182.000n 5.0m 182.150n -5.0m 183.000n -5.0m 183.150n 5.0m
+ 184.000n 5.0m 184.150n -5.0m 188.000n -5.0m 188.150n 5.0m 191.000n 5.0m 191.150n -5.0m
+ 194.000n -5.0m 194.150n 5.0m 195.000n 5.0m 195.150n -5.0m 197.000n -5.0m 197.150n 5.0m
+ 198.000n 5.0m 198.150n -5.0m 200.000n -5.0m 200.150n 5.0m 202.000n 5.0m 202.150n -5.0m
+ 203.000n -5.0m 203.150n 5.0m 205.000n 5.0m 205.150n -5.0m 206.000n -5.0m 206.150n 5.0m
+ 207.000n 5.0m 207.150n -5.0m 208.000n -5.0m 208.150n 5.0m 210.000n 5.0m 210.150n -5.0m
+ 211.000n -5.0m 211.150n 5.0m 215.000n 5.0m 215.150n -5.0m 216.000n -5.0m 216.150n 5.0m
+ 218.000n 5.0m 218.150n -5.0m 221.000n -5.0m 221.150n 5.0m 223.000n 5.0m 223.150n -5.0m
+ 224.000n -5.0m 224.150n 5.0m 225.000n 5.0m 225.150n -5.0m 227.000n -5.0m 227.150n 5.0m
+ 228.000n 5.0m 228.150n -5.0m 229.000n -5.0m 229.150n 5.0m 232.000n 5.0m 232.150n -5.0m
+ 233.000n -5.0m 233.150n 5.0m 236.000n 5.0m 236.150n -5.0m 238.000n -5.0m 238.150n 5.0m
+ 240.000n 5.0m 240.150n -5.0m 242.000n -5.0m 242.150n 5.0m 243.000n 5.0m 243.150n -5.0m
+ 244.000n -5.0m 244.150n 5.0m 245.000n 5.0m 245.150n -5.0m 246.000n -5.0m 246.150n 5.0m
+ 247.000n 5.0m 247.150n -5.0m 248.000n -5.0m 248.150n 5.0m 255.000n 5.0m 255.150n -5.0m
+ 261.000n -5.0m 261.150n 5.0m 262.000n 5.0m 262.150n -5.0m 267.000n -5.0m 267.150n 5.0m
+ 269.000n 5.0m 269.150n -5.0m 273.000n -5.0m 273.150n 5.0m 274.000n 5.0m 274.150n -5.0m
+ 275.000n -5.0m 275.150n 5.0m 276.000n 5.0m 276.150n -5.0m 279.000n -5.0m 279.150n 5.0m
+ 283.000n 5.0m 283.150n -5.0m 285.000n -5.0m 285.150n 5.0m 286.000n 5.0m 286.150n -5.0m
+ 289.000n -5.0m 289.150n 5.0m 290.000n 5.0m 290.150n -5.0m 291.000n -5.0m 291.150n 5.0m
+ 293.000n 5.0m 293.150n -5.0m 295.000n -5.0m 295.150n 5.0m 298.000n 5.0m 298.150n -5.0m
+ 299.000n -5.0m 299.150n 5.0m 300.000n 5.0m 300.150n -5.0m 301.000n -5.0m 301.150n 5.0m
+ 302.000n 5.0m 302.150n -5.0m 304.000n -5.0m 304.150n 5.0m 309.000n 5.0m 309.150n -5.0m
+ 310.000n -5.0m 310.150n 5.0m 311.000n 5.0m 311.150n -5.0m 315.000n -5.0m 315.150n 5.0m
+ 318.000n 5.0m 318.150n -5.0m 321.000n -5.0m 321.150n 5.0m 322.000n 5.0m 322.150n -5.0m
+ 324.000n -5.0m 324.150n 5.0m 325.000n 5.0m 325.150n -5.0m 327.000n -5.0m 327.150n 5.0m
+ 329.000n 5.0m 329.150n -5.0m 330.000n -5.0m 330.150n 5.0m 332.000n 5.0m 332.150n -5.0m
+ 333.000n -5.0m 333.150n 5.0m 334.000n 5.0m 334.150n -5.0m 335.000n -5.0m 335.150n 5.0m
+ 337.000n 5.0m 337.150n -5.0m 338.000n -5.0m 338.150n 5.0m 342.000n 5.0m 342.150n -5.0m
+ 343.000n -5.0m 343.150n 5.0m 345.000n 5.0m 345.150n -5.0m 348.000n -5.0m 348.150n 5.0m
+ 350.000n 5.0m 350.150n -5.0m 351.000n -5.0m 351.150n 5.0m 352.000n 5.0m 352.150n -5.0m
+ 354.000n -5.0m 354.150n 5.0m 355.000n 5.0m 355.150n -5.0m 356.000n -5.0m 356.150n 5.0m
+ 359.000n 5.0m 359.150n -5.0m 360.000n -5.0m 360.150n 5.0m 363.000n 5.0m 363.150n -5.0m
+ 365.000n -5.0m 365.150n 5.0m 367.000n 5.0m 367.150n -5.0m 369.000n -5.0m 369.150n 5.0m
+ 370.000n 5.0m 370.150n -5.0m 371.000n -5.0m 371.150n 5.0m 372.000n 5.0m 372.150n -5.0m
+ 373.000n -5.0m 373.150n 5.0m 374.000n 5.0m 374.150n -5.0m 375.000n -5.0m 375.150n 5.0m
+ 382.000n 5.0m 382.150n -5.0m 388.000n -5.0m 388.150n 5.0m 389.000n 5.0m 389.150n -5.0m
+ 394.000n -5.0m 394.150n 5.0m 396.000n 5.0m 396.150n -5.0m 400.000n -5.0m 400.150n 5.0m
+ 401.000n 5.0m 401.150n -5.0m 402.000n -5.0m 402.150n 5.0m 403.000n 5.0m 403.150n -5.0m
+ 406.000n -5.0m 406.150n 5.0m 410.000n 5.0m 410.150n -5.0m 412.000n -5.0m 412.150n 5.0m
+ 413.000n 5.0m 413.150n -5.0m 416.000n -5.0m 416.150n 5.0m 417.000n 5.0m 417.150n -5.0m
+ 418.000n -5.0m 418.150n 5.0m 420.000n 5.0m 420.150n -5.0m 422.000n -5.0m 422.150n 5.0m
+ 425.000n 5.0m 425.150n -5.0m 426.000n -5.0m 426.150n 5.0m 427.000n 5.0m 427.150n -5.0m
+ 428.000n -5.0m 428.150n 5.0m 429.000n 5.0m 429.150n -5.0m 431.000n -5.0m 431.150n 5.0m
+ 436.000n 5.0m 436.150n -5.0m 437.000n -5.0m 437.150n 5.0m 438.000n 5.0m 438.150n -5.0m
+ 442.000n -5.0m 442.150n 5.0m 445.000n 5.0m 445.150n -5.0m 448.000n -5.0m 448.150n 5.0m
+ 449.000n 5.0m 449.150n -5.0m 451.000n -5.0m 451.150n 5.0m 452.000n 5.0m 452.150n -5.0m
+ 454.000n -5.0m 454.150n 5.0m 456.000n 5.0m 456.150n -5.0m 457.000n -5.0m 457.150n 5.0m
+ 459.000n 5.0m 459.150n -5.0m 460.000n -5.0m 460.150n 5.0m 461.000n 5.0m 461.150n -5.0m
+ 462.000n -5.0m 462.150n 5.0m 464.000n 5.0m 464.150n -5.0m 465.000n -5.0m 465.150n 5.0m
+ 469.000n 5.0m 469.150n -5.0m 470.000n -5.0m 470.150n 5.0m 472.000n 5.0m 472.150n -5.0m
+ 475.000n -5.0m 475.150n 5.0m 477.000n 5.0m 477.150n -5.0m 478.000n -5.0m 478.150n 5.0m
+ 479.000n 5.0m 479.150n -5.0m 481.000n -5.0m 481.150n 5.0m 482.000n 5.0m 482.150n -5.0m
+ 483.000n -5.0m 483.150n 5.0m 486.000n 5.0m 486.150n -5.0m 487.000n -5.0m 487.150n 5.0m
+ 490.000n 5.0m 490.150n -5.0m 492.000n -5.0m 492.150n 5.0m 494.000n 5.0m 494.150n -5.0m
+ 496.000n -5.0m 496.150n 5.0m 497.000n 5.0m 497.150n -5.0m 498.000n -5.0m 498.150n 5.0m
+ 499.000n 5.0m 499.150n -5.0m 500.000n -5.0m 500.150n 5.0m 501.000n 5.0m 501.150n -5.0m
+ 502.000n -5.0m 502.150n 5.0m 509.000n 5.0m 509.150n -5.0m 515.000n -5.0m 515.150n 5.0m
+ 516.000n 5.0m 516.150n -5.0m 521.000n -5.0m 521.150n 5.0m 523.000n 5.0m 523.150n -5.0m
+ 527.000n -5.0m 527.150n 5.0m 528.000n 5.0m 528.150n -5.0m 529.000n -5.0m 529.150n 5.0m
+ 530.000n 5.0m 530.150n -5.0m 533.000n -5.0m 533.150n 5.0m 537.000n 5.0m 537.150n -5.0m
+ 539.000n -5.0m 539.150n 5.0m 540.000n 5.0m 540.150n -5.0m 543.000n -5.0m 543.150n 5.0m
+ 544.000n 5.0m 544.150n -5.0m 545.000n -5.0m 545.150n 5.0m 547.000n 5.0m 547.150n -5.0m
+ 549.000n -5.0m 549.150n 5.0m 552.000n 5.0m 552.150n -5.0m 553.000n -5.0m 553.150n 5.0m
+ 554.000n 5.0m 554.150n -5.0m 555.000n -5.0m 555.150n 5.0m 556.000n 5.0m 556.150n -5.0m
+ 558.000n -5.0m 558.150n 5.0m 563.000n 5.0m 563.150n -5.0m 564.000n -5.0m 564.150n 5.0m
+ 565.000n 5.0m 565.150n -5.0m 569.000n -5.0m 569.150n 5.0m 572.000n 5.0m 572.150n -5.0m
+ 575.000n -5.0m 575.150n 5.0m 576.000n 5.0m 576.150n -5.0m 578.000n -5.0m 578.150n 5.0m
+ 579.000n 5.0m 579.150n -5.0m 581.000n -5.0m 581.150n 5.0m 583.000n 5.0m 583.150n -5.0m
+ 584.000n -5.0m 584.150n 5.0m 586.000n 5.0m 586.150n -5.0m 587.000n -5.0m 587.150n 5.0m
+ 588.000n 5.0m 588.150n -5.0m 589.000n -5.0m 589.150n 5.0m 591.000n 5.0m 591.150n -5.0m
+ 592.000n -5.0m 592.150n 5.0m 596.000n 5.0m 596.150n -5.0m 597.000n -5.0m 597.150n 5.0m
+ 599.000n 5.0m 599.150n -5.0m 602.000n -5.0m 602.150n 5.0m 604.000n 5.0m 604.150n -5.0m
+ 605.000n -5.0m 605.150n 5.0m 606.000n 5.0m 606.150n -5.0m 608.000n -5.0m 608.150n 5.0m
+ 609.000n 5.0m 609.150n -5.0m 610.000n -5.0m 610.150n 5.0m 613.000n 5.0m 613.150n -5.0m
+ 614.000n -5.0m 614.150n 5.0m 617.000n 5.0m 617.150n -5.0m 619.000n -5.0m 619.150n 5.0m
+ 621.000n 5.0m 621.150n -5.0m 623.000n -5.0m 623.150n 5.0m 624.000n 5.0m 624.150n -5.0m
+ 625.000n -5.0m 625.150n 5.0m 626.000n 5.0m 626.150n -5.0m 627.000n -5.0m 627.150n 5.0m
+ 628.000n 5.0m 628.150n -5.0m 629.000n -5.0m 629.150n 5.0m 636.000n 5.0m 636.150n -5.0m
+ 642.000n -5.0m 642.150n 5.0m 643.000n 5.0m 643.150n -5.0m 648.000n -5.0m 648.150n 5.0m
+ 650.000n 5.0m 650.150n -5.0m 654.000n -5.0m 654.150n 5.0m 655.000n 5.0m 655.150n -5.0m
+ 656.000n -5.0m 656.150n 5.0m 657.000n 5.0m 657.150n -5.0m 660.000n -5.0m 660.150n 5.0m
+ 664.000n 5.0m 664.150n -5.0m 666.000n -5.0m 666.150n 5.0m 667.000n 5.0m 667.150n -5.0m
+ 670.000n -5.0m 670.150n 5.0m 671.000n 5.0m 671.150n -5.0m 672.000n -5.0m 672.150n 5.0m
+ 674.000n 5.0m 674.150n -5.0m 676.000n -5.0m 676.150n 5.0m 679.000n 5.0m 679.150n -5.0m
+ 680.000n -5.0m 680.150n 5.0m 681.000n 5.0m 681.150n -5.0m 682.000n -5.0m 682.150n 5.0m
+ 683.000n 5.0m 683.150n -5.0m 685.000n -5.0m 685.150n 5.0m 690.000n 5.0m 690.150n -5.0m
+ 691.000n -5.0m 691.150n 5.0m 692.000n 5.0m 692.150n -5.0m 696.000n -5.0m 696.150n 5.0m
+ 699.000n 5.0m 699.150n -5.0m 702.000n -5.0m 702.150n 5.0m 703.000n 5.0m 703.150n -5.0m
+ 705.000n -5.0m 705.150n 5.0m 706.000n 5.0m 706.150n -5.0m 708.000n -5.0m 708.150n 5.0m
+ 710.000n 5.0m 710.150n -5.0m 711.000n -5.0m 711.150n 5.0m 713.000n 5.0m 713.150n -5.0m
+ 714.000n -5.0m 714.150n 5.0m 715.000n 5.0m 715.150n -5.0m 716.000n -5.0m 716.150n 5.0m
+ 718.000n 5.0m 718.150n -5.0m 719.000n -5.0m 719.150n 5.0m 723.000n 5.0m 723.150n -5.0m
+ 724.000n -5.0m 724.150n 5.0m 726.000n 5.0m 726.150n -5.0m 729.000n -5.0m 729.150n 5.0m
+ 731.000n 5.0m 731.150n -5.0m 732.000n -5.0m 732.150n 5.0m 733.000n 5.0m 733.150n -5.0m
+ 735.000n -5.0m 735.150n 5.0m 736.000n 5.0m 736.150n -5.0m 737.000n -5.0m 737.150n 5.0m
+ 740.000n 5.0m 740.150n -5.0m 741.000n -5.0m 741.150n 5.0m 744.000n 5.0m 744.150n -5.0m
+ 746.000n -5.0m 746.150n 5.0m 748.000n 5.0m 748.150n -5.0m 750.000n -5.0m 750.150n 5.0m
+ 751.000n 5.0m 751.150n -5.0m 752.000n -5.0m 752.150n 5.0m 753.000n 5.0m 753.150n -5.0m
+ 754.000n -5.0m 754.150n 5.0m 755.000n 5.0m 755.150n -5.0m 756.000n -5.0m 756.150n 5.0m
+ 763.000n 5.0m 763.150n -5.0m 769.000n -5.0m 769.150n 5.0m 770.000n 5.0m 770.150n -5.0m
+ 775.000n -5.0m 775.150n 5.0m 777.000n 5.0m 777.150n -5.0m 781.000n -5.0m 781.150n 5.0m
+ 782.000n 5.0m 782.150n -5.0m 783.000n -5.0m 783.150n 5.0m 784.000n 5.0m 784.150n -5.0m
+ 787.000n -5.0m 787.150n 5.0m 791.000n 5.0m 791.150n -5.0m 793.000n -5.0m 793.150n 5.0m
+ 794.000n 5.0m 794.150n -5.0m 797.000n -5.0m 797.150n 5.0m 798.000n 5.0m 798.150n -5.0m
+ 799.000n -5.0m 799.150n 5.0m 801.000n 5.0m 801.150n -5.0m 803.000n -5.0m 803.150n 5.0m
+ 806.000n 5.0m 806.150n -5.0m 807.000n -5.0m 807.150n 5.0m 808.000n 5.0m 808.150n -5.0m
+ 809.000n -5.0m 809.150n 5.0m 810.000n 5.0m 810.150n -5.0m 812.000n -5.0m 812.150n 5.0m
+ 817.000n 5.0m 817.150n -5.0m 818.000n -5.0m 818.150n 5.0m 819.000n 5.0m 819.150n -5.0m
+ 823.000n -5.0m 823.150n 5.0m 826.000n 5.0m 826.150n -5.0m 829.000n -5.0m 829.150n 5.0m
+ 830.000n 5.0m 830.150n -5.0m 832.000n -5.0m 832.150n 5.0m 833.000n 5.0m 833.150n -5.0m
+ 835.000n -5.0m 835.150n 5.0m 837.000n 5.0m 837.150n -5.0m 838.000n -5.0m 838.150n 5.0m
+ 840.000n 5.0m 840.150n -5.0m 841.000n -5.0m 841.150n 5.0m 842.000n 5.0m 842.150n -5.0m
+ 843.000n -5.0m 843.150n 5.0m 845.000n 5.0m 845.150n -5.0m 846.000n -5.0m 846.150n 5.0m
+ 850.000n 5.0m 850.150n -5.0m 851.000n -5.0m 851.150n 5.0m 853.000n 5.0m 853.150n -5.0m
+ 856.000n -5.0m 856.150n 5.0m 858.000n 5.0m 858.150n -5.0m 859.000n -5.0m 859.150n 5.0m
+ 860.000n 5.0m 860.150n -5.0m 862.000n -5.0m 862.150n 5.0m 863.000n 5.0m 863.150n -5.0m
+ 864.000n -5.0m 864.150n 5.0m 867.000n 5.0m 867.150n -5.0m 868.000n -5.0m 868.150n 5.0m
+ 871.000n 5.0m 871.150n -5.0m 873.000n -5.0m 873.150n 5.0m 875.000n 5.0m 875.150n -5.0m
+ 877.000n -5.0m 877.150n 5.0m 878.000n 5.0m 878.150n -5.0m 879.000n -5.0m 879.150n 5.0m
+ 880.000n 5.0m 880.150n -5.0m 881.000n -5.0m 881.150n 5.0m 882.000n 5.0m 882.150n -5.0m
+ 883.000n -5.0m 883.150n 5.0m 890.000n 5.0m 890.150n -5.0m 896.000n -5.0m 896.150n 5.0m
+ 897.000n 5.0m 897.150n -5.0m 902.000n -5.0m 902.150n 5.0m 904.000n 5.0m 904.150n -5.0m
+ 908.000n -5.0m 908.150n 5.0m 909.000n 5.0m 909.150n -5.0m 910.000n -5.0m 910.150n 5.0m
+ 911.000n 5.0m 911.150n -5.0m 914.000n -5.0m 914.150n 5.0m 918.000n 5.0m 918.150n -5.0m
+ 920.000n -5.0m 920.150n 5.0m 921.000n 5.0m 921.150n -5.0m 924.000n -5.0m 924.150n 5.0m
+ 925.000n 5.0m 925.150n -5.0m 926.000n -5.0m 926.150n 5.0m 928.000n 5.0m 928.150n -5.0m
+ 930.000n -5.0m 930.150n 5.0m 933.000n 5.0m 933.150n -5.0m 934.000n -5.0m 934.150n 5.0m
+ 935.000n 5.0m 935.150n -5.0m 936.000n -5.0m 936.150n 5.0m 937.000n 5.0m 937.150n -5.0m
+ 939.000n -5.0m 939.150n 5.0m 944.000n 5.0m 944.150n -5.0m 945.000n -5.0m 945.150n 5.0m
+ 946.000n 5.0m 946.150n -5.0m 950.000n -5.0m 950.150n 5.0m 953.000n 5.0m 953.150n -5.0m
+ 956.000n -5.0m 956.150n 5.0m 957.000n 5.0m 957.150n -5.0m 959.000n -5.0m 959.150n 5.0m
+ 960.000n 5.0m 960.150n -5.0m 962.000n -5.0m 962.150n 5.0m 964.000n 5.0m 964.150n -5.0m
+ 965.000n -5.0m 965.150n 5.0m 967.000n 5.0m 967.150n -5.0m 968.000n -5.0m 968.150n 5.0m
+ 969.000n 5.0m 969.150n -5.0m 970.000n -5.0m 970.150n 5.0m 972.000n 5.0m 972.150n -5.0m
+ 973.000n -5.0m 973.150n 5.0m 977.000n 5.0m 977.150n -5.0m 978.000n -5.0m 978.150n 5.0m
+ 980.000n 5.0m 980.150n -5.0m 983.000n -5.0m 983.150n 5.0m 985.000n 5.0m 985.150n -5.0m
+ 986.000n -5.0m 986.150n 5.0m 987.000n 5.0m 987.150n -5.0m 989.000n -5.0m 989.150n 5.0m
+ 990.000n 5.0m 990.150n -5.0m 991.000n -5.0m 991.150n 5.0m 994.000n 5.0m 994.150n -5.0m
+ 995.000n -5.0m 995.150n 5.0m 998.000n 5.0m 998.150n -5.0m 1000.000n -5.0m 1000.150n 5.0m
+ 1002.000n 5.0m 1002.150n -5.0m 1004.000n -5.0m 1004.150n 5.0m 1005.000n 5.0m 1005.150n -5.0m
+ 1006.000n -5.0m 1006.150n 5.0m 1007.000n 5.0m 1007.150n -5.0m 1008.000n -5.0m 1008.150n 5.0m
+ 1009.000n 5.0m 1009.150n -5.0m 1010.000n -5.0m 1010.150n 5.0m 1017.000n 5.0m 1017.150n -5.0m
+ 1023.000n -5.0m 1023.150n 5.0m 1024.000n 5.0m 1024.150n -5.0m 1029.000n -5.0m 1029.150n 5.0m
+ 1031.000n 5.0m 1031.150n -5.0m 1035.000n -5.0m 1035.150n 5.0m 1036.000n 5.0m 1036.150n -5.0m
+ 1037.000n -5.0m 1037.150n 5.0m 1038.000n 5.0m 1038.150n -5.0m 1041.000n -5.0m 1041.150n 5.0m
+ 1045.000n 5.0m 1045.150n -5.0m 1047.000n -5.0m 1047.150n 5.0m 1048.000n 5.0m 1048.150n -5.0m
+ 1051.000n -5.0m 1051.150n 5.0m 1052.000n 5.0m 1052.150n -5.0m 1053.000n -5.0m 1053.150n 5.0m
+ 1055.000n 5.0m 1055.150n -5.0m 1057.000n -5.0m 1057.150n 5.0m 1060.000n 5.0m 1060.150n -5.0m
+ 1061.000n -5.0m 1061.150n 5.0m 1062.000n 5.0m 1062.150n -5.0m 1063.000n -5.0m 1063.150n 5.0m
+ 1064.000n 5.0m 1064.150n -5.0m 1066.000n -5.0m 1066.150n 5.0m 1071.000n 5.0m 1071.150n -5.0m
+ 1072.000n -5.0m 1072.150n 5.0m 1073.000n 5.0m 1073.150n -5.0m 1077.000n -5.0m 1077.150n 5.0m
+ 1080.000n 5.0m 1080.150n -5.0m 1083.000n -5.0m 1083.150n 5.0m 1084.000n 5.0m 1084.150n -5.0m
+ 1086.000n -5.0m 1086.150n 5.0m 1087.000n 5.0m 1087.150n -5.0m 1089.000n -5.0m 1089.150n 5.0m
+ 1091.000n 5.0m 1091.150n -5.0m 1092.000n -5.0m 1092.150n 5.0m 1094.000n 5.0m 1094.150n -5.0m
+ 1095.000n -5.0m 1095.150n 5.0m 1096.000n 5.0m 1096.150n -5.0m 1097.000n -5.0m 1097.150n 5.0m
+ 1099.000n 5.0m 1099.150n -5.0m 1100.000n -5.0m 1100.150n 5.0m
+ )
vdn dn 0 pwl(
+ 0.000n -5.0m 1.000n -5.0m 1.150n 5.0m 7.000n 5.0m 7.150n -5.0m 8.000n -5.0m 8.150n 5.0m
+ 13.000n 5.0m 13.150n -5.0m 15.000n -5.0m 15.150n 5.0m 19.000n 5.0m 19.150n -5.0m
+ 20.000n -5.0m 20.150n 5.0m 21.000n 5.0m 21.150n -5.0m 22.000n -5.0m 22.150n 5.0m
+ 25.000n 5.0m 25.150n -5.0m 29.000n -5.0m 29.150n 5.0m 31.000n 5.0m 31.150n -5.0m
+ 32.000n -5.0m 32.150n 5.0m 35.000n 5.0m 35.150n -5.0m 36.000n -5.0m 36.150n 5.0m
+ 37.000n 5.0m 37.150n -5.0m 39.000n -5.0m 39.150n 5.0m 41.000n 5.0m 41.150n -5.0m
+ 44.000n -5.0m 44.150n 5.0m 45.000n 5.0m 45.150n -5.0m 46.000n -5.0m 46.150n 5.0m
+ 47.000n 5.0m 47.150n -5.0m 48.000n -5.0m 48.150n 5.0m 50.000n 5.0m 50.150n -5.0m
+ 55.000n -5.0m 55.150n 5.0m 56.000n 5.0m 56.150n -5.0m 57.000n -5.0m 57.150n 5.0m
+ 61.000n 5.0m 61.150n -5.0m 64.000n -5.0m 64.150n 5.0m 67.000n 5.0m 67.150n -5.0m
+ 68.000n -5.0m 68.150n 5.0m 70.000n 5.0m 70.150n -5.0m 71.000n -5.0m 71.150n 5.0m
+ 73.000n 5.0m 73.150n -5.0m 75.000n -5.0m 75.150n 5.0m 76.000n 5.0m 76.150n -5.0m
+ 78.000n -5.0m 78.150n 5.0m 79.000n 5.0m 79.150n -5.0m 80.000n -5.0m 80.150n 5.0m
+ 81.000n 5.0m 81.150n -5.0m 83.000n -5.0m 83.150n 5.0m 84.000n 5.0m 84.150n -5.0m
+ 88.000n -5.0m 88.150n 5.0m 89.000n 5.0m 89.150n -5.0m 91.000n -5.0m 91.150n 5.0m
+ 94.000n 5.0m 94.150n -5.0m 96.000n -5.0m 96.150n 5.0m 97.000n 5.0m 97.150n -5.0m
+ 98.000n -5.0m 98.150n 5.0m 100.000n 5.0m 100.150n -5.0m 101.000n -5.0m 101.150n 5.0m
+ 102.000n 5.0m 102.150n -5.0m 105.000n -5.0m 105.150n 5.0m 106.000n 5.0m 106.150n -5.0m
+ 109.000n -5.0m 109.150n 5.0m 111.000n 5.0m 111.150n -5.0m 113.000n -5.0m 113.150n 5.0m
+ 115.000n 5.0m 115.150n -5.0m 116.000n -5.0m 116.150n 5.0m 117.000n 5.0m 117.150n -5.0m
+ 118.000n -5.0m 118.150n 5.0m 119.000n 5.0m 119.150n -5.0m 120.000n -5.0m 120.150n 5.0m
+ 121.000n 5.0m 121.150n -5.0m 128.000n -5.0m 128.150n 5.0m 134.000n 5.0m 134.150n -5.0m
+ 135.000n -5.0m 135.150n 5.0m 140.000n 5.0m 140.150n -5.0m 142.000n -5.0m 142.150n 5.0m
+ 146.000n 5.0m 146.150n -5.0m 147.000n -5.0m 147.150n 5.0m 148.000n 5.0m 148.150n -5.0m
+ 149.000n -5.0m 149.150n 5.0m 152.000n 5.0m 152.150n -5.0m 156.000n -5.0m 156.150n 5.0m
+ 158.000n 5.0m 158.150n -5.0m 159.000n -5.0m 159.150n 5.0m 162.000n 5.0m 162.150n -5.0m
+ 163.000n -5.0m 163.150n 5.0m 164.000n 5.0m 164.150n -5.0m 166.000n -5.0m 166.150n 5.0m
+ 168.000n 5.0m 168.150n -5.0m 171.000n -5.0m 171.150n 5.0m 172.000n 5.0m 172.150n -5.0m
+ 173.000n -5.0m 173.150n 5.0m 174.000n 5.0m 174.150n -5.0m 175.000n -5.0m 175.150n 5.0m
+ 177.000n 5.0m 177.150n -5.0m 182.000n -5.0m 182.150n 5.0m 183.000n 5.0m 183.150n -5.0m
+ 184.000n -5.0m 184.150n 5.0m 188.000n 5.0m 188.150n -5.0m 191.000n -5.0m 191.150n 5.0m
+ 194.000n 5.0m 194.150n -5.0m 195.000n -5.0m 195.150n 5.0m 197.000n 5.0m 197.150n -5.0m
+ 198.000n -5.0m 198.150n 5.0m 200.000n 5.0m 200.150n -5.0m 202.000n -5.0m 202.150n 5.0m
+ 203.000n 5.0m 203.150n -5.0m 205.000n -5.0m 205.150n 5.0m 206.000n 5.0m 206.150n -5.0m
+ 207.000n -5.0m 207.150n 5.0m 208.000n 5.0m 208.150n -5.0m 210.000n -5.0m 210.150n 5.0m
+ 211.000n 5.0m 211.150n -5.0m 215.000n -5.0m 215.150n 5.0m 216.000n 5.0m 216.150n -5.0m
+ 218.000n -5.0m 218.150n 5.0m 221.000n 5.0m 221.150n -5.0m 223.000n -5.0m 223.150n 5.0m
+ 224.000n 5.0m 224.150n -5.0m 225.000n -5.0m 225.150n 5.0m 227.000n 5.0m 227.150n -5.0m
+ 228.000n -5.0m 228.150n 5.0m 229.000n 5.0m 229.150n -5.0m 232.000n -5.0m 232.150n 5.0m
+ 233.000n 5.0m 233.150n -5.0m 236.000n -5.0m 236.150n 5.0m 238.000n 5.0m 238.150n -5.0m
+ 240.000n -5.0m 240.150n 5.0m 242.000n 5.0m 242.150n -5.0m 243.000n -5.0m 243.150n 5.0m
+ 244.000n 5.0m 244.150n -5.0m 245.000n -5.0m 245.150n 5.0m 246.000n 5.0m 246.150n -5.0m
+ 247.000n -5.0m 247.150n 5.0m 248.000n 5.0m 248.150n -5.0m 255.000n -5.0m 255.150n 5.0m
+ 261.000n 5.0m 261.150n -5.0m 262.000n -5.0m 262.150n 5.0m 267.000n 5.0m 267.150n -5.0m
+ 269.000n -5.0m 269.150n 5.0m 273.000n 5.0m 273.150n -5.0m 274.000n -5.0m 274.150n 5.0m
+ 275.000n 5.0m 275.150n -5.0m 276.000n -5.0m 276.150n 5.0m 279.000n 5.0m 279.150n -5.0m
+ 283.000n -5.0m 283.150n 5.0m 285.000n 5.0m 285.150n -5.0m 286.000n -5.0m 286.150n 5.0m
+ 289.000n 5.0m 289.150n -5.0m 290.000n -5.0m 290.150n 5.0m 291.000n 5.0m 291.150n -5.0m
+ 293.000n -5.0m 293.150n 5.0m 295.000n 5.0m 295.150n -5.0m 298.000n -5.0m 298.150n 5.0m
+ 299.000n 5.0m 299.150n -5.0m 300.000n -5.0m 300.150n 5.0m 301.000n 5.0m 301.150n -5.0m
+ 302.000n -5.0m 302.150n 5.0m 304.000n 5.0m 304.150n -5.0m 309.000n -5.0m 309.150n 5.0m
+ 310.000n 5.0m 310.150n -5.0m 311.000n -5.0m 311.150n 5.0m 315.000n 5.0m 315.150n -5.0m
+ 318.000n -5.0m 318.150n 5.0m 321.000n 5.0m 321.150n -5.0m 322.000n -5.0m 322.150n 5.0m
+ 324.000n 5.0m 324.150n -5.0m 325.000n -5.0m 325.150n 5.0m 327.000n 5.0m 327.150n -5.0m
+ 329.000n -5.0m 329.150n 5.0m 330.000n 5.0m 330.150n -5.0m 332.000n -5.0m 332.150n 5.0m
+ 333.000n 5.0m 333.150n -5.0m 334.000n -5.0m 334.150n 5.0m 335.000n 5.0m 335.150n -5.0m
+ 337.000n -5.0m 337.150n 5.0m 338.000n 5.0m 338.150n -5.0m 342.000n -5.0m 342.150n 5.0m
+ 343.000n 5.0m 343.150n -5.0m 345.000n -5.0m 345.150n 5.0m 348.000n 5.0m 348.150n -5.0m
+ 350.000n -5.0m 350.150n 5.0m 351.000n 5.0m 351.150n -5.0m 352.000n -5.0m 352.150n 5.0m
+ 354.000n 5.0m 354.150n -5.0m 355.000n -5.0m 355.150n 5.0m 356.000n 5.0m 356.150n -5.0m
+ 359.000n -5.0m 359.150n 5.0m 360.000n 5.0m 360.150n -5.0m 363.000n -5.0m 363.150n 5.0m
+ 365.000n 5.0m 365.150n -5.0m 367.000n -5.0m 367.150n 5.0m 369.000n 5.0m 369.150n -5.0m
+ 370.000n -5.0m 370.150n 5.0m 371.000n 5.0m 371.150n -5.0m 372.000n -5.0m 372.150n 5.0m
+ 373.000n 5.0m 373.150n -5.0m 374.000n -5.0m 374.150n 5.0m 375.000n 5.0m 375.150n -5.0m
+ 382.000n -5.0m 382.150n 5.0m 388.000n 5.0m 388.150n -5.0m 389.000n -5.0m 389.150n 5.0m
+ 394.000n 5.0m 394.150n -5.0m 396.000n -5.0m 396.150n 5.0m 400.000n 5.0m 400.150n -5.0m
+ 401.000n -5.0m 401.150n 5.0m 402.000n 5.0m 402.150n -5.0m 403.000n -5.0m 403.150n 5.0m
+ 406.000n 5.0m 406.150n -5.0m 410.000n -5.0m 410.150n 5.0m 412.000n 5.0m 412.150n -5.0m
+ 413.000n -5.0m 413.150n 5.0m 416.000n 5.0m 416.150n -5.0m 417.000n -5.0m 417.150n 5.0m
+ 418.000n 5.0m 418.150n -5.0m 420.000n -5.0m 420.150n 5.0m 422.000n 5.0m 422.150n -5.0m
+ 425.000n -5.0m 425.150n 5.0m 426.000n 5.0m 426.150n -5.0m 427.000n -5.0m 427.150n 5.0m
+ 428.000n 5.0m 428.150n -5.0m 429.000n -5.0m 429.150n 5.0m 431.000n 5.0m 431.150n -5.0m
+ 436.000n -5.0m 436.150n 5.0m 437.000n 5.0m 437.150n -5.0m 438.000n -5.0m 438.150n 5.0m
+ 442.000n 5.0m 442.150n -5.0m 445.000n -5.0m 445.150n 5.0m 448.000n 5.0m 448.150n -5.0m
+ 449.000n -5.0m 449.150n 5.0m 451.000n 5.0m 451.150n -5.0m 452.000n -5.0m 452.150n 5.0m
+ 454.000n 5.0m 454.150n -5.0m 456.000n -5.0m 456.150n 5.0m 457.000n 5.0m 457.150n -5.0m
+ 459.000n -5.0m 459.150n 5.0m 460.000n 5.0m 460.150n -5.0m 461.000n -5.0m 461.150n 5.0m
+ 462.000n 5.0m 462.150n -5.0m 464.000n -5.0m 464.150n 5.0m 465.000n 5.0m 465.150n -5.0m
+ 469.000n -5.0m 469.150n 5.0m 470.000n 5.0m 470.150n -5.0m 472.000n -5.0m 472.150n 5.0m
+ 475.000n 5.0m 475.150n -5.0m 477.000n -5.0m 477.150n 5.0m 478.000n 5.0m 478.150n -5.0m
+ 479.000n -5.0m 479.150n 5.0m 481.000n 5.0m 481.150n -5.0m 482.000n -5.0m 482.150n 5.0m
+ 483.000n 5.0m 483.150n -5.0m 486.000n -5.0m 486.150n 5.0m 487.000n 5.0m 487.150n -5.0m
+ 490.000n -5.0m 490.150n 5.0m 492.000n 5.0m 492.150n -5.0m 494.000n -5.0m 494.150n 5.0m
+ 496.000n 5.0m 496.150n -5.0m 497.000n -5.0m 497.150n 5.0m 498.000n 5.0m 498.150n -5.0m
+ 499.000n -5.0m 499.150n 5.0m 500.000n 5.0m 500.150n -5.0m 501.000n -5.0m 501.150n 5.0m
+ 502.000n 5.0m 502.150n -5.0m 509.000n -5.0m 509.150n 5.0m 515.000n 5.0m 515.150n -5.0m
+ 516.000n -5.0m 516.150n 5.0m 521.000n 5.0m 521.150n -5.0m 523.000n -5.0m 523.150n 5.0m
+ 527.000n 5.0m 527.150n -5.0m 528.000n -5.0m 528.150n 5.0m 529.000n 5.0m 529.150n -5.0m
+ 530.000n -5.0m 530.150n 5.0m 533.000n 5.0m 533.150n -5.0m 537.000n -5.0m 537.150n 5.0m
+ 539.000n 5.0m 539.150n -5.0m 540.000n -5.0m 540.150n 5.0m 543.000n 5.0m 543.150n -5.0m
+ 544.000n -5.0m 544.150n 5.0m 545.000n 5.0m 545.150n -5.0m 547.000n -5.0m 547.150n 5.0m
+ 549.000n 5.0m 549.150n -5.0m 552.000n -5.0m 552.150n 5.0m 553.000n 5.0m 553.150n -5.0m
+ 554.000n -5.0m 554.150n 5.0m 555.000n 5.0m 555.150n -5.0m 556.000n -5.0m 556.150n 5.0m
+ 558.000n 5.0m 558.150n -5.0m 563.000n -5.0m 563.150n 5.0m 564.000n 5.0m 564.150n -5.0m
+ 565.000n -5.0m 565.150n 5.0m 569.000n 5.0m 569.150n -5.0m 572.000n -5.0m 572.150n 5.0m
+ 575.000n 5.0m 575.150n -5.0m 576.000n -5.0m 576.150n 5.0m 578.000n 5.0m 578.150n -5.0m
+ 579.000n -5.0m 579.150n 5.0m 581.000n 5.0m 581.150n -5.0m 583.000n -5.0m 583.150n 5.0m
+ 584.000n 5.0m 584.150n -5.0m 586.000n -5.0m 586.150n 5.0m 587.000n 5.0m 587.150n -5.0m
+ 588.000n -5.0m 588.150n 5.0m 589.000n 5.0m 589.150n -5.0m 591.000n -5.0m 591.150n 5.0m
+ 592.000n 5.0m 592.150n -5.0m 596.000n -5.0m 596.150n 5.0m 597.000n 5.0m 597.150n -5.0m
+ 599.000n -5.0m 599.150n 5.0m 602.000n 5.0m 602.150n -5.0m 604.000n -5.0m 604.150n 5.0m
+ 605.000n 5.0m 605.150n -5.0m 606.000n -5.0m 606.150n 5.0m 608.000n 5.0m 608.150n -5.0m
+ 609.000n -5.0m 609.150n 5.0m 610.000n 5.0m 610.150n -5.0m 613.000n -5.0m 613.150n 5.0m
+ 614.000n 5.0m 614.150n -5.0m 617.000n -5.0m 617.150n 5.0m 619.000n 5.0m 619.150n -5.0m
+ 621.000n -5.0m 621.150n 5.0m 623.000n 5.0m 623.150n -5.0m 624.000n -5.0m 624.150n 5.0m
+ 625.000n 5.0m 625.150n -5.0m 626.000n -5.0m 626.150n 5.0m 627.000n 5.0m 627.150n -5.0m
+ 628.000n -5.0m 628.150n 5.0m 629.000n 5.0m 629.150n -5.0m 636.000n -5.0m 636.150n 5.0m
+ 642.000n 5.0m 642.150n -5.0m 643.000n -5.0m 643.150n 5.0m 648.000n 5.0m 648.150n -5.0m
+ 650.000n -5.0m 650.150n 5.0m 654.000n 5.0m 654.150n -5.0m 655.000n -5.0m 655.150n 5.0m
+ 656.000n 5.0m 656.150n -5.0m 657.000n -5.0m 657.150n 5.0m 660.000n 5.0m 660.150n -5.0m
+ 664.000n -5.0m 664.150n 5.0m 666.000n 5.0m 666.150n -5.0m 667.000n -5.0m 667.150n 5.0m
+ 670.000n 5.0m 670.150n -5.0m 671.000n -5.0m 671.150n 5.0m 672.000n 5.0m 672.150n -5.0m
+ 674.000n -5.0m 674.150n 5.0m 676.000n 5.0m 676.150n -5.0m 679.000n -5.0m 679.150n 5.0m
+ 680.000n 5.0m 680.150n -5.0m 681.000n -5.0m 681.150n 5.0m 682.000n 5.0m 682.150n -5.0m
+ 683.000n -5.0m 683.150n 5.0m 685.000n 5.0m 685.150n -5.0m 690.000n -5.0m 690.150n 5.0m
+ 691.000n 5.0m 691.150n -5.0m 692.000n -5.0m 692.150n 5.0m 696.000n 5.0m 696.150n -5.0m
+ 699.000n -5.0m 699.150n 5.0m 702.000n 5.0m 702.150n -5.0m 703.000n -5.0m 703.150n 5.0m
+ 705.000n 5.0m 705.150n -5.0m 706.000n -5.0m 706.150n 5.0m 708.000n 5.0m 708.150n -5.0m
+ 710.000n -5.0m 710.150n 5.0m 711.000n 5.0m 711.150n -5.0m 713.000n -5.0m 713.150n 5.0m
+ 714.000n 5.0m 714.150n -5.0m 715.000n -5.0m 715.150n 5.0m 716.000n 5.0m 716.150n -5.0m
+ 718.000n -5.0m 718.150n 5.0m 719.000n 5.0m 719.150n -5.0m 723.000n -5.0m 723.150n 5.0m
+ 724.000n 5.0m 724.150n -5.0m 726.000n -5.0m 726.150n 5.0m 729.000n 5.0m 729.150n -5.0m
+ 731.000n -5.0m 731.150n 5.0m 732.000n 5.0m 732.150n -5.0m 733.000n -5.0m 733.150n 5.0m
+ 735.000n 5.0m 735.150n -5.0m 736.000n -5.0m 736.150n 5.0m 737.000n 5.0m 737.150n -5.0m
+ 740.000n -5.0m 740.150n 5.0m 741.000n 5.0m 741.150n -5.0m 744.000n -5.0m 744.150n 5.0m
+ 746.000n 5.0m 746.150n -5.0m 748.000n -5.0m 748.150n 5.0m 750.000n 5.0m 750.150n -5.0m
+ 751.000n -5.0m 751.150n 5.0m 752.000n 5.0m 752.150n -5.0m 753.000n -5.0m 753.150n 5.0m
+ 754.000n 5.0m 754.150n -5.0m 755.000n -5.0m 755.150n 5.0m 756.000n 5.0m 756.150n -5.0m
+ 763.000n -5.0m 763.150n 5.0m 769.000n 5.0m 769.150n -5.0m 770.000n -5.0m 770.150n 5.0m
+ 775.000n 5.0m 775.150n -5.0m 777.000n -5.0m 777.150n 5.0m 781.000n 5.0m 781.150n -5.0m
+ 782.000n -5.0m 782.150n 5.0m 783.000n 5.0m 783.150n -5.0m 784.000n -5.0m 784.150n 5.0m
+ 787.000n 5.0m 787.150n -5.0m 791.000n -5.0m 791.150n 5.0m 793.000n 5.0m 793.150n -5.0m
+ 794.000n -5.0m 794.150n 5.0m 797.000n 5.0m 797.150n -5.0m 798.000n -5.0m 798.150n 5.0m
+ 799.000n 5.0m 799.150n -5.0m 801.000n -5.0m 801.150n 5.0m 803.000n 5.0m 803.150n -5.0m
+ 806.000n -5.0m 806.150n 5.0m 807.000n 5.0m 807.150n -5.0m 808.000n -5.0m 808.150n 5.0m
+ 809.000n 5.0m 809.150n -5.0m 810.000n -5.0m 810.150n 5.0m 812.000n 5.0m 812.150n -5.0m
+ 817.000n -5.0m 817.150n 5.0m 818.000n 5.0m 818.150n -5.0m 819.000n -5.0m 819.150n 5.0m
+ 823.000n 5.0m 823.150n -5.0m 826.000n -5.0m 826.150n 5.0m 829.000n 5.0m 829.150n -5.0m
+ 830.000n -5.0m 830.150n 5.0m 832.000n 5.0m 832.150n -5.0m 833.000n -5.0m 833.150n 5.0m
+ 835.000n 5.0m 835.150n -5.0m 837.000n -5.0m 837.150n 5.0m 838.000n 5.0m 838.150n -5.0m
+ 840.000n -5.0m 840.150n 5.0m 841.000n 5.0m 841.150n -5.0m 842.000n -5.0m 842.150n 5.0m
+ 843.000n 5.0m 843.150n -5.0m 845.000n -5.0m 845.150n 5.0m 846.000n 5.0m 846.150n -5.0m
+ 850.000n -5.0m 850.150n 5.0m 851.000n 5.0m 851.150n -5.0m 853.000n -5.0m 853.150n 5.0m
+ 856.000n 5.0m 856.150n -5.0m 858.000n -5.0m 858.150n 5.0m 859.000n 5.0m 859.150n -5.0m
+ 860.000n -5.0m 860.150n 5.0m 862.000n 5.0m 862.150n -5.0m 863.000n -5.0m 863.150n 5.0m
+ 864.000n 5.0m 864.150n -5.0m 867.000n -5.0m 867.150n 5.0m 868.000n 5.0m 868.150n -5.0m
+ 871.000n -5.0m 871.150n 5.0m 873.000n 5.0m 873.150n -5.0m 875.000n -5.0m 875.150n 5.0m
+ 877.000n 5.0m 877.150n -5.0m 878.000n -5.0m 878.150n 5.0m 879.000n 5.0m 879.150n -5.0m
+ 880.000n -5.0m 880.150n 5.0m 881.000n 5.0m 881.150n -5.0m 882.000n -5.0m 882.150n 5.0m
+ 883.000n 5.0m 883.150n -5.0m 890.000n -5.0m 890.150n 5.0m 896.000n 5.0m 896.150n -5.0m
+ 897.000n -5.0m 897.150n 5.0m 902.000n 5.0m 902.150n -5.0m 904.000n -5.0m 904.150n 5.0m
+ 908.000n 5.0m 908.150n -5.0m 909.000n -5.0m 909.150n 5.0m 910.000n 5.0m 910.150n -5.0m
+ 911.000n -5.0m 911.150n 5.0m 914.000n 5.0m 914.150n -5.0m 918.000n -5.0m 918.150n 5.0m
+ 920.000n 5.0m 920.150n -5.0m 921.000n -5.0m 921.150n 5.0m 924.000n 5.0m 924.150n -5.0m
+ 925.000n -5.0m 925.150n 5.0m 926.000n 5.0m 926.150n -5.0m 928.000n -5.0m 928.150n 5.0m
+ 930.000n 5.0m 930.150n -5.0m 933.000n -5.0m 933.150n 5.0m 934.000n 5.0m 934.150n -5.0m
+ 935.000n -5.0m 935.150n 5.0m 936.000n 5.0m 936.150n -5.0m 937.000n -5.0m 937.150n 5.0m
+ 939.000n 5.0m 939.150n -5.0m 944.000n -5.0m 944.150n 5.0m 945.000n 5.0m 945.150n -5.0m
+ 946.000n -5.0m 946.150n 5.0m 950.000n 5.0m 950.150n -5.0m 953.000n -5.0m 953.150n 5.0m
+ 956.000n 5.0m 956.150n -5.0m 957.000n -5.0m 957.150n 5.0m 959.000n 5.0m 959.150n -5.0m
+ 960.000n -5.0m 960.150n 5.0m 962.000n 5.0m 962.150n -5.0m 964.000n -5.0m 964.150n 5.0m
+ 965.000n 5.0m 965.150n -5.0m 967.000n -5.0m 967.150n 5.0m 968.000n 5.0m 968.150n -5.0m
+ 969.000n -5.0m 969.150n 5.0m 970.000n 5.0m 970.150n -5.0m 972.000n -5.0m 972.150n 5.0m
+ 973.000n 5.0m 973.150n -5.0m 977.000n -5.0m 977.150n 5.0m 978.000n 5.0m 978.150n -5.0m
+ 980.000n -5.0m 980.150n 5.0m 983.000n 5.0m 983.150n -5.0m 985.000n -5.0m 985.150n 5.0m
+ 986.000n 5.0m 986.150n -5.0m 987.000n -5.0m 987.150n 5.0m 989.000n 5.0m 989.150n -5.0m
+ 990.000n -5.0m 990.150n 5.0m 991.000n 5.0m 991.150n -5.0m 994.000n -5.0m 994.150n 5.0m
+ 995.000n 5.0m 995.150n -5.0m 998.000n -5.0m 998.150n 5.0m 1000.000n 5.0m 1000.150n -5.0m
+ 1002.000n -5.0m 1002.150n 5.0m 1004.000n 5.0m 1004.150n -5.0m 1005.000n -5.0m 1005.150n 5.0m
+ 1006.000n 5.0m 1006.150n -5.0m 1007.000n -5.0m 1007.150n 5.0m 1008.000n 5.0m 1008.150n -5.0m
+ 1009.000n -5.0m 1009.150n 5.0m 1010.000n 5.0m 1010.150n -5.0m 1017.000n -5.0m 1017.150n 5.0m
+ 1023.000n 5.0m 1023.150n -5.0m 1024.000n -5.0m 1024.150n 5.0m 1029.000n 5.0m 1029.150n -5.0m
+ 1031.000n -5.0m 1031.150n 5.0m 1035.000n 5.0m 1035.150n -5.0m 1036.000n -5.0m 1036.150n 5.0m
+ 1037.000n 5.0m 1037.150n -5.0m 1038.000n -5.0m 1038.150n 5.0m 1041.000n 5.0m 1041.150n -5.0m
+ 1045.000n -5.0m 1045.150n 5.0m 1047.000n 5.0m 1047.150n -5.0m 1048.000n -5.0m 1048.150n 5.0m
+ 1051.000n 5.0m 1051.150n -5.0m 1052.000n -5.0m 1052.150n 5.0m 1053.000n 5.0m 1053.150n -5.0m
+ 1055.000n -5.0m 1055.150n 5.0m 1057.000n 5.0m 1057.150n -5.0m 1060.000n -5.0m 1060.150n 5.0m
+ 1061.000n 5.0m 1061.150n -5.0m 1062.000n -5.0m 1062.150n 5.0m 1063.000n 5.0m 1063.150n -5.0m
+ 1064.000n -5.0m 1064.150n 5.0m 1066.000n 5.0m 1066.150n -5.0m 1071.000n -5.0m 1071.150n 5.0m
+ 1072.000n 5.0m 1072.150n -5.0m 1073.000n -5.0m 1073.150n 5.0m 1077.000n 5.0m 1077.150n -5.0m
+ 1080.000n -5.0m 1080.150n 5.0m 1083.000n 5.0m 1083.150n -5.0m 1084.000n -5.0m 1084.150n 5.0m
+ 1086.000n 5.0m 1086.150n -5.0m 1087.000n -5.0m 1087.150n 5.0m 1089.000n 5.0m 1089.150n -5.0m
+ 1091.000n -5.0m 1091.150n 5.0m 1092.000n 5.0m 1092.150n -5.0m 1094.000n -5.0m 1094.150n 5.0m
+ 1095.000n 5.0m 1095.150n -5.0m 1096.000n -5.0m 1096.150n 5.0m 1097.000n 5.0m 1097.150n -5.0m
+ 1099.000n -5.0m 1099.150n 5.0m 1100.000n 5.0m 1100.150n -5.0m
+ )
* light-on-like step of the differential mean, 100 mV at 200 ns
vmp sp dp pwl(0 1.0 200n 1.0 200.15n 1.05)
vmn sn dn pwl(0 1.0 200n 1.0 200.15n 0.95)
rsp sp inp 700
rsn sn inn 700

xla inp inn outp outn vbn vbp vdd 0 la
cload outp outn 50f
xwp outp 0 cparasitic C=10f
xwn outn 0 cparasitic C=10f

.control
set num_threads=1
let fail = 0
save outp outn xla.lp xla.ln vdd#branch
tran 10p 1100n 0 10p
let od = v(outp)-v(outn)
let id = v(xla.lp)-v(xla.ln)

meas tran omax max od from=850n to=1100n
meas tran omin min od from=850n to=1100n
let swing_mv = (omax-omin)*1000

* mean left at the LA input after the step, over whole pattern periods
meas tran m0 avg id from=73n to=200n
meas tran m1 avg id from=800n to=927n
meas tran m2 avg id from=350n to=477n
* the pattern mean is zero, so the mean before the step only shows start-up
let step_left_pct = 100*m1/0.1
let step_early_pct = 100*m2/0.1

meas tran iavg avg vdd#branch from=850n to=1100n
let la_idd_ma = -iavg*1000
print swing_mv step_early_pct step_left_pct la_idd_ma
if swing_mv < 1
  let fail = 1
end

* eye: sample at bit centres over 250 bits for 40 phases, count errors per phase
linearize od
let fail = 0
compose bits values 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1
let nok = 0
let best = -1
let phase = 0
while phase < 40
  let bad = 0
  let worst = 1
  let k = 850
  while k < 1100
    let idx = floor((k*1e-9 + phase*25e-12)/10e-12)
    let kk = k - 127*floor(k/127)
    let sgn = 2*bits[kk] - 1
    let v = sgn*od[idx]
    if v < 0
      let bad = bad + 1
    end
    if v < worst
      let worst = v
    end
    let k = k + 1
  end
  if bad = 0
    let nok = nok + 1
  end
  if worst > best
    let best = worst
  end
  let phase = phase + 1
end
let eye_width_ps = nok*25
let eye_open_mv = 2000*best
print eye_width_ps eye_open_mv
if nok = 0
  echo "bench_error = 1"
end
if fail > 0
  echo "bench_error = 1"
end
.endc
.end

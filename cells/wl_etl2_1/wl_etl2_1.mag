magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1650 4064 2834
rect -2000 -2044 4016 -1650
<< nwell >>
rect -48 350 2064 834
<< nmos >>
rect 130 96 156 216
rect 238 96 264 276
rect 442 96 468 276
rect 544 96 570 276
rect 646 96 672 276
rect 748 96 774 276
rect 850 96 876 276
rect 1054 96 1080 244
rect 1116 96 1142 244
rect 1218 96 1244 244
rect 1326 96 1352 156
rect 1440 96 1466 156
rect 1548 96 1574 244
rect 1752 96 1778 156
rect 1860 96 1886 244
<< pmos >>
rect 130 600 156 660
rect 238 600 264 660
rect 442 600 468 660
rect 1326 616 1352 660
rect 1440 616 1466 660
rect 1752 600 1778 660
rect 1860 436 1886 660
<< ndiff >>
rect 170 236 238 276
rect 170 216 184 236
rect 62 172 130 216
rect 62 140 76 172
rect 108 140 130 172
rect 62 96 130 140
rect 156 136 184 216
rect 216 136 238 236
rect 156 96 238 136
rect 264 236 332 276
rect 264 136 286 236
rect 318 136 332 236
rect 264 96 332 136
rect 374 236 442 276
rect 374 136 388 236
rect 420 136 442 236
rect 374 96 442 136
rect 468 236 544 276
rect 468 136 490 236
rect 522 136 544 236
rect 468 96 544 136
rect 570 236 646 276
rect 570 136 592 236
rect 624 136 646 236
rect 570 96 646 136
rect 672 236 748 276
rect 672 136 694 236
rect 726 136 748 236
rect 672 96 748 136
rect 774 236 850 276
rect 774 136 796 236
rect 828 136 850 236
rect 774 96 850 136
rect 876 236 944 276
rect 876 136 898 236
rect 930 136 944 236
rect 876 96 944 136
rect 986 220 1054 244
rect 986 120 1000 220
rect 1032 120 1054 220
rect 986 96 1054 120
rect 1080 96 1116 244
rect 1142 220 1218 244
rect 1142 120 1164 220
rect 1196 120 1218 220
rect 1142 96 1218 120
rect 1244 220 1312 244
rect 1244 120 1266 220
rect 1298 156 1312 220
rect 1480 220 1548 244
rect 1480 156 1494 220
rect 1298 120 1326 156
rect 1244 96 1326 120
rect 1352 142 1440 156
rect 1352 110 1380 142
rect 1412 110 1440 142
rect 1352 96 1440 110
rect 1466 120 1494 156
rect 1526 120 1548 220
rect 1466 96 1548 120
rect 1574 220 1642 244
rect 1574 120 1596 220
rect 1628 120 1642 220
rect 1792 220 1860 244
rect 1792 156 1806 220
rect 1574 96 1642 120
rect 1684 142 1752 156
rect 1684 110 1698 142
rect 1730 110 1752 142
rect 1684 96 1752 110
rect 1778 120 1806 156
rect 1838 120 1860 220
rect 1778 96 1860 120
rect 1886 220 1954 244
rect 1886 120 1908 220
rect 1940 120 1954 220
rect 1886 96 1954 120
<< pdiff >>
rect 26 660 116 684
rect 1900 660 1990 684
rect 26 646 130 660
rect 26 614 76 646
rect 108 614 130 646
rect 26 600 130 614
rect 156 646 238 660
rect 156 614 184 646
rect 216 614 238 646
rect 156 600 238 614
rect 264 646 332 660
rect 264 614 286 646
rect 318 614 332 646
rect 264 600 332 614
rect 374 646 442 660
rect 374 614 388 646
rect 420 614 442 646
rect 374 600 442 614
rect 468 646 536 660
rect 468 614 490 646
rect 522 614 536 646
rect 468 600 536 614
rect 1252 646 1326 660
rect 1252 614 1266 646
rect 1298 616 1326 646
rect 1352 646 1440 660
rect 1352 616 1380 646
rect 1298 614 1312 616
rect 1252 600 1312 614
rect 26 576 116 600
rect 1366 614 1380 616
rect 1412 616 1440 646
rect 1466 646 1540 660
rect 1466 616 1494 646
rect 1412 614 1426 616
rect 1366 600 1426 614
rect 1480 614 1494 616
rect 1526 614 1540 646
rect 1480 600 1540 614
rect 1684 646 1752 660
rect 1684 614 1698 646
rect 1730 614 1752 646
rect 1684 600 1752 614
rect 1778 632 1860 660
rect 1778 600 1806 632
rect 1792 464 1806 600
rect 1838 464 1860 632
rect 1792 436 1860 464
rect 1886 632 1990 660
rect 1886 464 1908 632
rect 1940 464 1990 632
rect 1886 436 1990 464
rect 1900 412 1990 436
<< ndiffc >>
rect 76 140 108 172
rect 184 136 216 236
rect 286 136 318 236
rect 388 136 420 236
rect 490 136 522 236
rect 592 136 624 236
rect 694 136 726 236
rect 796 136 828 236
rect 898 136 930 236
rect 1000 120 1032 220
rect 1164 120 1196 220
rect 1266 120 1298 220
rect 1380 110 1412 142
rect 1494 120 1526 220
rect 1596 120 1628 220
rect 1698 110 1730 142
rect 1806 120 1838 220
rect 1908 120 1940 220
<< pdiffc >>
rect 76 614 108 646
rect 184 614 216 646
rect 286 614 318 646
rect 388 614 420 646
rect 490 614 522 646
rect 1266 614 1298 646
rect 1380 614 1412 646
rect 1494 614 1526 646
rect 1698 614 1730 646
rect 1806 464 1838 632
rect 1908 464 1940 632
<< psubdiff >>
rect 0 16 2016 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2016 16
rect 0 -30 2016 -16
<< nsubdiff >>
rect 0 772 2016 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2016 772
rect 0 726 2016 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
rect 1280 -16 1312 16
rect 1376 -16 1408 16
rect 1472 -16 1504 16
rect 1568 -16 1600 16
rect 1664 -16 1696 16
rect 1760 -16 1792 16
rect 1856 -16 1888 16
rect 1952 -16 1984 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
rect 1184 740 1216 772
rect 1280 740 1312 772
rect 1376 740 1408 772
rect 1472 740 1504 772
rect 1568 740 1600 772
rect 1664 740 1696 772
rect 1760 740 1792 772
rect 1856 740 1888 772
rect 1952 740 1984 772
<< poly >>
rect 130 660 156 696
rect 238 660 264 696
rect 442 660 468 696
rect 1326 660 1352 696
rect 1440 660 1466 696
rect 1752 660 1778 696
rect 1860 660 1886 696
rect 130 492 156 600
rect 130 478 196 492
rect 130 446 150 478
rect 182 446 196 478
rect 130 432 196 446
rect 130 216 156 432
rect 238 354 264 600
rect 442 354 468 600
rect 1116 478 1176 492
rect 1116 446 1130 478
rect 1162 446 1176 478
rect 1116 432 1176 446
rect 1020 416 1080 430
rect 1020 384 1034 416
rect 1066 384 1080 416
rect 1020 370 1080 384
rect 204 340 264 354
rect 204 308 218 340
rect 250 308 264 340
rect 204 294 264 308
rect 304 340 468 354
rect 304 308 318 340
rect 350 308 468 340
rect 304 294 468 308
rect 238 276 264 294
rect 442 276 468 294
rect 544 340 876 354
rect 544 308 694 340
rect 726 308 876 340
rect 544 294 876 308
rect 544 276 570 294
rect 646 276 672 294
rect 748 276 774 294
rect 850 276 876 294
rect 1054 244 1080 370
rect 1116 244 1142 432
rect 1178 340 1244 354
rect 1178 308 1192 340
rect 1224 308 1244 340
rect 1178 294 1244 308
rect 1218 244 1244 294
rect 1326 330 1352 616
rect 1440 430 1466 616
rect 1752 440 1778 600
rect 1406 416 1466 430
rect 1406 384 1420 416
rect 1452 384 1466 416
rect 1406 370 1466 384
rect 1326 316 1386 330
rect 1326 284 1340 316
rect 1372 284 1386 316
rect 1326 270 1386 284
rect 1326 156 1352 270
rect 1440 156 1466 370
rect 1548 426 1608 440
rect 1548 394 1562 426
rect 1594 394 1608 426
rect 1548 380 1608 394
rect 1718 426 1778 440
rect 1718 394 1732 426
rect 1764 394 1778 426
rect 1718 380 1778 394
rect 1548 244 1574 380
rect 1752 156 1778 380
rect 1860 330 1886 436
rect 1826 316 1886 330
rect 1826 284 1840 316
rect 1872 284 1886 316
rect 1826 270 1886 284
rect 1860 244 1886 270
rect 130 60 156 96
rect 238 60 264 96
rect 442 60 468 96
rect 544 60 570 96
rect 646 60 672 96
rect 748 60 774 96
rect 850 60 876 96
rect 1054 60 1080 96
rect 1116 60 1142 96
rect 1218 60 1244 96
rect 1326 60 1352 96
rect 1440 60 1466 96
rect 1548 60 1574 96
rect 1752 60 1778 96
rect 1860 60 1886 96
<< polycont >>
rect 150 446 182 478
rect 1130 446 1162 478
rect 1034 384 1066 416
rect 218 308 250 340
rect 318 308 350 340
rect 694 308 726 340
rect 1192 308 1224 340
rect 1420 384 1452 416
rect 1340 284 1372 316
rect 1562 394 1594 426
rect 1732 394 1764 426
rect 1840 284 1872 316
<< metal1 >>
rect 0 772 2016 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2016 772
rect 0 712 2016 740
rect 76 646 108 656
rect 76 340 108 614
rect 184 646 216 712
rect 184 604 216 614
rect 286 646 318 656
rect 145 482 187 505
rect 145 442 146 482
rect 186 442 187 482
rect 145 419 187 442
rect 286 350 318 614
rect 388 646 420 656
rect 388 416 420 614
rect 490 646 522 712
rect 490 604 522 614
rect 1266 646 1298 656
rect 1125 482 1167 505
rect 1125 442 1126 482
rect 1166 442 1167 482
rect 1125 419 1167 442
rect 1266 416 1298 614
rect 1380 646 1412 712
rect 1380 604 1412 614
rect 1494 646 1526 656
rect 1420 416 1452 426
rect 388 384 1034 416
rect 1066 384 1076 416
rect 1266 384 1420 416
rect 218 340 250 350
rect 76 308 218 340
rect 76 172 108 308
rect 218 298 250 308
rect 286 340 350 350
rect 286 308 318 340
rect 286 298 350 308
rect 184 236 216 246
rect 76 130 108 140
rect 179 146 184 183
rect 286 236 318 298
rect 216 146 221 183
rect 179 106 180 146
rect 220 106 221 146
rect 286 126 318 136
rect 388 236 420 384
rect 1187 344 1229 367
rect 684 308 694 340
rect 726 308 736 340
rect 490 236 522 246
rect 388 126 420 136
rect 485 146 490 183
rect 592 236 624 246
rect 522 146 527 183
rect 179 97 221 106
rect 485 106 486 146
rect 526 106 527 146
rect 485 97 527 106
rect 694 236 726 308
rect 1187 304 1188 344
rect 1228 304 1229 344
rect 1187 281 1229 304
rect 592 44 624 136
rect 689 146 694 183
rect 796 236 828 246
rect 726 146 731 183
rect 689 106 690 146
rect 730 106 731 146
rect 689 97 731 106
rect 898 236 930 246
rect 796 44 828 136
rect 893 146 898 183
rect 1000 220 1032 230
rect 930 146 935 183
rect 893 106 894 146
rect 934 106 935 146
rect 893 97 935 106
rect 1164 220 1196 230
rect 1000 44 1032 120
rect 1159 146 1164 183
rect 1266 220 1298 384
rect 1420 374 1452 384
rect 1340 316 1372 326
rect 1494 316 1526 614
rect 1693 650 1735 668
rect 1693 610 1694 650
rect 1734 610 1735 650
rect 1693 580 1735 610
rect 1806 632 1838 712
rect 1806 454 1838 464
rect 1908 632 1940 642
rect 1583 436 1625 439
rect 1562 430 1625 436
rect 1562 426 1584 430
rect 1624 426 1625 430
rect 1732 426 1764 436
rect 1624 394 1732 426
rect 1562 390 1584 394
rect 1624 390 1625 394
rect 1562 384 1625 390
rect 1732 384 1764 394
rect 1583 381 1625 384
rect 1840 316 1872 326
rect 1372 284 1840 316
rect 1340 274 1372 284
rect 1196 146 1201 183
rect 1159 106 1160 146
rect 1200 106 1201 146
rect 1494 220 1526 284
rect 1840 274 1872 284
rect 1266 110 1298 120
rect 1380 142 1412 152
rect 1596 220 1628 230
rect 1494 110 1526 120
rect 1591 146 1596 183
rect 1806 220 1838 230
rect 1628 146 1633 183
rect 1159 97 1201 106
rect 1380 44 1412 110
rect 1591 106 1592 146
rect 1632 106 1633 146
rect 1591 97 1633 106
rect 1693 146 1735 183
rect 1693 106 1694 146
rect 1734 106 1735 146
rect 1693 97 1735 106
rect 1806 44 1838 120
rect 1908 229 1940 464
rect 1908 220 1989 229
rect 1940 180 1948 220
rect 1988 180 1989 220
rect 1940 171 1989 180
rect 1908 110 1940 120
rect 0 16 2016 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2016 16
rect 0 -44 2016 -16
<< via1 >>
rect 146 478 186 482
rect 146 446 150 478
rect 150 446 182 478
rect 182 446 186 478
rect 146 442 186 446
rect 1126 478 1166 482
rect 1126 446 1130 478
rect 1130 446 1162 478
rect 1162 446 1166 478
rect 1126 442 1166 446
rect 180 136 184 146
rect 184 136 216 146
rect 216 136 220 146
rect 180 106 220 136
rect 486 136 490 146
rect 490 136 522 146
rect 522 136 526 146
rect 486 106 526 136
rect 1188 340 1228 344
rect 1188 308 1192 340
rect 1192 308 1224 340
rect 1224 308 1228 340
rect 1188 304 1228 308
rect 690 136 694 146
rect 694 136 726 146
rect 726 136 730 146
rect 690 106 730 136
rect 894 136 898 146
rect 898 136 930 146
rect 930 136 934 146
rect 894 106 934 136
rect 1694 646 1734 650
rect 1694 614 1698 646
rect 1698 614 1730 646
rect 1730 614 1734 646
rect 1694 610 1734 614
rect 1584 426 1624 430
rect 1584 394 1594 426
rect 1594 394 1624 426
rect 1584 390 1624 394
rect 1160 120 1164 146
rect 1164 120 1196 146
rect 1196 120 1200 146
rect 1160 106 1200 120
rect 1592 120 1596 146
rect 1596 120 1628 146
rect 1628 120 1632 146
rect 1592 106 1632 120
rect 1694 142 1734 146
rect 1694 110 1698 142
rect 1698 110 1730 142
rect 1730 110 1734 142
rect 1694 106 1734 110
rect 1948 180 1988 220
<< metal2 >>
rect 146 482 186 542
rect 146 390 186 442
rect 1126 482 1166 542
rect 1126 390 1166 442
rect 1564 430 1604 660
rect 1694 650 1734 659
rect 1564 390 1584 430
rect 1624 390 1633 430
rect 1694 344 1734 610
rect 1179 304 1188 344
rect 1228 304 1734 344
rect 1694 146 1734 304
rect 171 106 180 146
rect 220 106 486 146
rect 526 106 690 146
rect 730 106 894 146
rect 934 106 943 146
rect 1151 106 1160 146
rect 1200 106 1592 146
rect 1632 106 1641 146
rect 1694 97 1734 106
rect 1948 220 1988 640
rect 1948 100 1988 180
<< via2 >>
rect 146 442 186 482
rect 1126 442 1166 482
<< metal3 >>
rect 137 442 146 482
rect 186 442 1126 482
rect 1166 442 1175 482
<< labels >>
rlabel metal1 92 540 92 540 0 C1
rlabel metal1 302 540 302 540 0 C2
rlabel metal1 404 540 404 540 0 CKD
rlabel metal1 506 240 506 240 0 VG
rlabel ndiffc 1180 180 1180 180 0 P
rlabel ndiff 1098 156 1098 156 0 N2
rlabel metal2 1714 520 1714 520 0 DB
rlabel metal1 1282 540 1282 540 0 X
rlabel metal1 1510 540 1510 540 0 XB
rlabel metal3 137 442 1175 482 0 CLK
port 1 nsew clock input
rlabel metal2 1564 390 1604 660 0 D
port 2 nsew signal input
rlabel metal2 1948 100 1988 640 0 Q
port 3 nsew signal output
rlabel metal1 0 712 2016 800 0 VDD
port 4 nsew power bidirectional abutment
rlabel metal1 0 -44 2016 44 0 VSS
port 5 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 2016 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>

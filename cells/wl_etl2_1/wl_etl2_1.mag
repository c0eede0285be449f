magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1650 4544 2834
rect -2000 -2044 4496 -1650
<< nwell >>
rect -48 350 2544 834
<< nmos >>
rect 118 96 144 276
rect 220 96 246 276
rect 322 96 348 276
rect 424 96 450 276
rect 526 96 552 276
rect 628 96 654 276
rect 730 96 756 276
rect 832 96 858 276
rect 934 96 960 276
rect 1036 96 1062 276
rect 1240 96 1266 276
rect 1342 96 1368 276
rect 1546 96 1572 244
rect 1608 96 1634 244
rect 1710 96 1736 244
rect 1818 96 1844 156
rect 1932 96 1958 156
rect 2040 96 2066 244
rect 2244 96 2270 156
rect 2352 96 2378 244
<< pmos >>
rect 1036 600 1062 660
rect 1240 600 1266 660
rect 1342 600 1368 660
rect 1818 616 1844 660
rect 1932 616 1958 660
rect 2244 600 2270 660
rect 2352 436 2378 660
<< ndiff >>
rect 50 236 118 276
rect 50 136 64 236
rect 96 136 118 236
rect 50 96 118 136
rect 144 236 220 276
rect 144 136 166 236
rect 198 136 220 236
rect 144 96 220 136
rect 246 236 322 276
rect 246 136 268 236
rect 300 136 322 236
rect 246 96 322 136
rect 348 236 424 276
rect 348 136 370 236
rect 402 136 424 236
rect 348 96 424 136
rect 450 236 526 276
rect 450 136 472 236
rect 504 136 526 236
rect 450 96 526 136
rect 552 236 628 276
rect 552 136 574 236
rect 606 136 628 236
rect 552 96 628 136
rect 654 236 730 276
rect 654 136 676 236
rect 708 136 730 236
rect 654 96 730 136
rect 756 236 832 276
rect 756 136 778 236
rect 810 136 832 236
rect 756 96 832 136
rect 858 236 934 276
rect 858 136 880 236
rect 912 136 934 236
rect 858 96 934 136
rect 960 236 1036 276
rect 960 136 982 236
rect 1014 136 1036 236
rect 960 96 1036 136
rect 1062 236 1130 276
rect 1062 136 1084 236
rect 1116 136 1130 236
rect 1062 96 1130 136
rect 1172 236 1240 276
rect 1172 136 1186 236
rect 1218 136 1240 236
rect 1172 96 1240 136
rect 1266 236 1342 276
rect 1266 136 1288 236
rect 1320 136 1342 236
rect 1266 96 1342 136
rect 1368 236 1436 276
rect 1368 136 1390 236
rect 1422 136 1436 236
rect 1368 96 1436 136
rect 1478 220 1546 244
rect 1478 120 1492 220
rect 1524 120 1546 220
rect 1478 96 1546 120
rect 1572 96 1608 244
rect 1634 220 1710 244
rect 1634 120 1656 220
rect 1688 120 1710 220
rect 1634 96 1710 120
rect 1736 220 1804 244
rect 1736 120 1758 220
rect 1790 156 1804 220
rect 1972 220 2040 244
rect 1972 156 1986 220
rect 1790 120 1818 156
rect 1736 96 1818 120
rect 1844 142 1932 156
rect 1844 110 1872 142
rect 1904 110 1932 142
rect 1844 96 1932 110
rect 1958 120 1986 156
rect 2018 120 2040 220
rect 1958 96 2040 120
rect 2066 220 2134 244
rect 2066 120 2088 220
rect 2120 120 2134 220
rect 2284 220 2352 244
rect 2284 156 2298 220
rect 2066 96 2134 120
rect 2176 142 2244 156
rect 2176 110 2190 142
rect 2222 110 2244 142
rect 2176 96 2244 110
rect 2270 120 2298 156
rect 2330 120 2352 220
rect 2270 96 2352 120
rect 2378 220 2446 244
rect 2378 120 2400 220
rect 2432 120 2446 220
rect 2378 96 2446 120
<< pdiff >>
rect 2392 660 2470 684
rect 968 646 1036 660
rect 968 614 982 646
rect 1014 614 1036 646
rect 968 600 1036 614
rect 1062 646 1130 660
rect 1062 614 1084 646
rect 1116 614 1130 646
rect 1062 600 1130 614
rect 1172 646 1240 660
rect 1172 614 1186 646
rect 1218 614 1240 646
rect 1172 600 1240 614
rect 1266 646 1342 660
rect 1266 614 1288 646
rect 1320 614 1342 646
rect 1266 600 1342 614
rect 1368 646 1436 660
rect 1368 614 1390 646
rect 1422 614 1436 646
rect 1368 600 1436 614
rect 1744 646 1818 660
rect 1744 614 1758 646
rect 1790 616 1818 646
rect 1844 646 1932 660
rect 1844 616 1872 646
rect 1790 614 1804 616
rect 1744 600 1804 614
rect 1858 614 1872 616
rect 1904 616 1932 646
rect 1958 646 2032 660
rect 1958 616 1986 646
rect 1904 614 1918 616
rect 1858 600 1918 614
rect 1972 614 1986 616
rect 2018 614 2032 646
rect 1972 600 2032 614
rect 2176 646 2244 660
rect 2176 614 2190 646
rect 2222 614 2244 646
rect 2176 600 2244 614
rect 2270 632 2352 660
rect 2270 600 2298 632
rect 2284 464 2298 600
rect 2330 464 2352 632
rect 2284 436 2352 464
rect 2378 632 2470 660
rect 2378 464 2400 632
rect 2432 464 2470 632
rect 2378 436 2470 464
rect 2392 412 2470 436
<< ndiffc >>
rect 64 136 96 236
rect 166 136 198 236
rect 268 136 300 236
rect 370 136 402 236
rect 472 136 504 236
rect 574 136 606 236
rect 676 136 708 236
rect 778 136 810 236
rect 880 136 912 236
rect 982 136 1014 236
rect 1084 136 1116 236
rect 1186 136 1218 236
rect 1288 136 1320 236
rect 1390 136 1422 236
rect 1492 120 1524 220
rect 1656 120 1688 220
rect 1758 120 1790 220
rect 1872 110 1904 142
rect 1986 120 2018 220
rect 2088 120 2120 220
rect 2190 110 2222 142
rect 2298 120 2330 220
rect 2400 120 2432 220
<< pdiffc >>
rect 982 614 1014 646
rect 1084 614 1116 646
rect 1186 614 1218 646
rect 1288 614 1320 646
rect 1390 614 1422 646
rect 1758 614 1790 646
rect 1872 614 1904 646
rect 1986 614 2018 646
rect 2190 614 2222 646
rect 2298 464 2330 632
rect 2400 464 2432 632
<< psubdiff >>
rect 0 16 2496 30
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
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2496 16
rect 0 -30 2496 -16
<< nsubdiff >>
rect 0 772 2496 786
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
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2496 772
rect 0 726 2496 740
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
rect 2048 -16 2080 16
rect 2144 -16 2176 16
rect 2240 -16 2272 16
rect 2336 -16 2368 16
rect 2432 -16 2464 16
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
rect 2048 740 2080 772
rect 2144 740 2176 772
rect 2240 740 2272 772
rect 2336 740 2368 772
rect 2432 740 2464 772
<< poly >>
rect 1036 660 1062 696
rect 1240 660 1266 696
rect 1342 660 1368 696
rect 1818 660 1844 696
rect 1932 660 1958 696
rect 2244 660 2270 696
rect 2352 660 2378 696
rect 1036 492 1062 600
rect 996 478 1062 492
rect 996 446 1010 478
rect 1042 446 1062 478
rect 996 432 1062 446
rect 118 340 960 354
rect 118 308 574 340
rect 606 308 960 340
rect 118 294 960 308
rect 118 276 144 294
rect 220 276 246 294
rect 322 276 348 294
rect 424 276 450 294
rect 526 276 552 294
rect 628 276 654 294
rect 730 276 756 294
rect 832 276 858 294
rect 934 276 960 294
rect 1036 276 1062 432
rect 1240 354 1266 600
rect 1342 354 1368 600
rect 1608 478 1668 492
rect 1608 446 1622 478
rect 1654 446 1668 478
rect 1608 432 1668 446
rect 1512 416 1572 430
rect 1512 384 1526 416
rect 1558 384 1572 416
rect 1512 370 1572 384
rect 1102 340 1266 354
rect 1102 308 1116 340
rect 1148 308 1266 340
rect 1102 294 1266 308
rect 1308 340 1368 354
rect 1308 308 1322 340
rect 1354 308 1368 340
rect 1308 294 1368 308
rect 1240 276 1266 294
rect 1342 276 1368 294
rect 1546 244 1572 370
rect 1608 244 1634 432
rect 1670 340 1736 354
rect 1670 308 1684 340
rect 1716 308 1736 340
rect 1670 294 1736 308
rect 1710 244 1736 294
rect 1818 330 1844 616
rect 1932 430 1958 616
rect 2244 440 2270 600
rect 1898 416 1958 430
rect 1898 384 1912 416
rect 1944 384 1958 416
rect 1898 370 1958 384
rect 1818 316 1878 330
rect 1818 284 1832 316
rect 1864 284 1878 316
rect 1818 270 1878 284
rect 1818 156 1844 270
rect 1932 156 1958 370
rect 2040 426 2100 440
rect 2040 394 2054 426
rect 2086 394 2100 426
rect 2040 380 2100 394
rect 2210 426 2270 440
rect 2210 394 2224 426
rect 2256 394 2270 426
rect 2210 380 2270 394
rect 2040 244 2066 380
rect 2244 156 2270 380
rect 2352 330 2378 436
rect 2318 316 2378 330
rect 2318 284 2332 316
rect 2364 284 2378 316
rect 2318 270 2378 284
rect 2352 244 2378 270
rect 118 60 144 96
rect 220 60 246 96
rect 322 60 348 96
rect 424 60 450 96
rect 526 60 552 96
rect 628 60 654 96
rect 730 60 756 96
rect 832 60 858 96
rect 934 60 960 96
rect 1036 60 1062 96
rect 1240 60 1266 96
rect 1342 60 1368 96
rect 1546 60 1572 96
rect 1608 60 1634 96
rect 1710 60 1736 96
rect 1818 60 1844 96
rect 1932 60 1958 96
rect 2040 60 2066 96
rect 2244 60 2270 96
rect 2352 60 2378 96
<< polycont >>
rect 1010 446 1042 478
rect 574 308 606 340
rect 1622 446 1654 478
rect 1526 384 1558 416
rect 1116 308 1148 340
rect 1322 308 1354 340
rect 1684 308 1716 340
rect 1912 384 1944 416
rect 1832 284 1864 316
rect 2054 394 2086 426
rect 2224 394 2256 426
rect 2332 284 2364 316
<< metal1 >>
rect 0 772 2496 800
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
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2496 772
rect 0 712 2496 740
rect 982 646 1014 712
rect 982 604 1014 614
rect 1084 646 1116 656
rect 1005 482 1047 505
rect 1005 442 1006 482
rect 1046 442 1047 482
rect 1005 419 1047 442
rect 1084 350 1116 614
rect 1186 646 1218 656
rect 1084 340 1148 350
rect 564 308 574 340
rect 606 308 616 340
rect 1084 308 1116 340
rect 64 236 96 246
rect 166 236 198 246
rect 64 44 96 136
rect 161 146 166 183
rect 268 236 300 246
rect 198 146 203 183
rect 161 106 162 146
rect 202 106 203 146
rect 161 97 203 106
rect 370 236 402 246
rect 268 44 300 136
rect 365 146 370 183
rect 472 236 504 246
rect 402 146 407 183
rect 365 106 366 146
rect 406 106 407 146
rect 365 97 407 106
rect 574 236 606 308
rect 1084 298 1148 308
rect 1186 340 1218 614
rect 1288 646 1320 712
rect 1288 604 1320 614
rect 1390 646 1422 656
rect 1390 416 1422 614
rect 1758 646 1790 656
rect 1617 482 1659 505
rect 1617 442 1618 482
rect 1658 442 1659 482
rect 1617 419 1659 442
rect 1758 416 1790 614
rect 1872 646 1904 712
rect 1872 604 1904 614
rect 1986 646 2018 656
rect 1912 416 1944 426
rect 1390 384 1526 416
rect 1558 384 1568 416
rect 1758 384 1912 416
rect 1322 340 1354 350
rect 1186 308 1322 340
rect 472 44 504 136
rect 569 146 574 183
rect 676 236 708 246
rect 606 146 611 183
rect 569 106 570 146
rect 610 106 611 146
rect 569 97 611 106
rect 778 236 810 246
rect 676 44 708 136
rect 773 146 778 183
rect 880 236 912 246
rect 810 146 815 183
rect 773 106 774 146
rect 814 106 815 146
rect 773 97 815 106
rect 982 236 1014 246
rect 880 44 912 136
rect 977 146 982 183
rect 1084 236 1116 298
rect 1014 146 1019 183
rect 977 106 978 146
rect 1018 106 1019 146
rect 1084 126 1116 136
rect 1186 236 1218 308
rect 1322 298 1354 308
rect 1288 236 1320 246
rect 1186 126 1218 136
rect 1283 146 1288 183
rect 1390 236 1422 384
rect 1679 344 1721 367
rect 1679 304 1680 344
rect 1720 304 1721 344
rect 1679 281 1721 304
rect 1320 146 1325 183
rect 977 97 1019 106
rect 1283 106 1284 146
rect 1324 106 1325 146
rect 1390 126 1422 136
rect 1492 220 1524 230
rect 1283 97 1325 106
rect 1656 220 1688 230
rect 1492 44 1524 120
rect 1651 146 1656 183
rect 1758 220 1790 384
rect 1912 374 1944 384
rect 1832 316 1864 326
rect 1986 316 2018 614
rect 2185 650 2227 668
rect 2185 610 2186 650
rect 2226 610 2227 650
rect 2185 580 2227 610
rect 2298 632 2330 712
rect 2298 454 2330 464
rect 2400 632 2432 642
rect 2075 436 2117 439
rect 2054 430 2117 436
rect 2054 426 2076 430
rect 2116 426 2117 430
rect 2224 426 2256 436
rect 2116 394 2224 426
rect 2054 390 2076 394
rect 2116 390 2117 394
rect 2054 384 2117 390
rect 2224 384 2256 394
rect 2075 381 2117 384
rect 2332 316 2364 326
rect 1864 284 2332 316
rect 1832 274 1864 284
rect 1688 146 1693 183
rect 1651 106 1652 146
rect 1692 106 1693 146
rect 1986 220 2018 284
rect 2332 274 2364 284
rect 1758 110 1790 120
rect 1872 142 1904 152
rect 2088 220 2120 230
rect 1986 110 2018 120
rect 2083 146 2088 183
rect 2298 220 2330 230
rect 2120 146 2125 183
rect 1651 97 1693 106
rect 1872 44 1904 110
rect 2083 106 2084 146
rect 2124 106 2125 146
rect 2083 97 2125 106
rect 2185 146 2227 183
rect 2185 106 2186 146
rect 2226 106 2227 146
rect 2185 97 2227 106
rect 2298 44 2330 120
rect 2400 229 2432 464
rect 2400 220 2469 229
rect 2468 180 2469 220
rect 2432 171 2469 180
rect 2400 110 2432 120
rect 0 16 2496 44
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
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2496 16
rect 0 -44 2496 -16
<< via1 >>
rect 1006 478 1046 482
rect 1006 446 1010 478
rect 1010 446 1042 478
rect 1042 446 1046 478
rect 1006 442 1046 446
rect 162 136 166 146
rect 166 136 198 146
rect 198 136 202 146
rect 162 106 202 136
rect 366 136 370 146
rect 370 136 402 146
rect 402 136 406 146
rect 366 106 406 136
rect 1618 478 1658 482
rect 1618 446 1622 478
rect 1622 446 1654 478
rect 1654 446 1658 478
rect 1618 442 1658 446
rect 570 136 574 146
rect 574 136 606 146
rect 606 136 610 146
rect 570 106 610 136
rect 774 136 778 146
rect 778 136 810 146
rect 810 136 814 146
rect 774 106 814 136
rect 978 136 982 146
rect 982 136 1014 146
rect 1014 136 1018 146
rect 978 106 1018 136
rect 1680 340 1720 344
rect 1680 308 1684 340
rect 1684 308 1716 340
rect 1716 308 1720 340
rect 1680 304 1720 308
rect 1284 136 1288 146
rect 1288 136 1320 146
rect 1320 136 1324 146
rect 1284 106 1324 136
rect 2186 646 2226 650
rect 2186 614 2190 646
rect 2190 614 2222 646
rect 2222 614 2226 646
rect 2186 610 2226 614
rect 2076 426 2116 430
rect 2076 394 2086 426
rect 2086 394 2116 426
rect 2076 390 2116 394
rect 1652 120 1656 146
rect 1656 120 1688 146
rect 1688 120 1692 146
rect 1652 106 1692 120
rect 2084 120 2088 146
rect 2088 120 2120 146
rect 2120 120 2124 146
rect 2084 106 2124 120
rect 2186 142 2226 146
rect 2186 110 2190 142
rect 2190 110 2222 142
rect 2222 110 2226 142
rect 2186 106 2226 110
rect 2428 180 2432 220
rect 2432 180 2468 220
<< metal2 >>
rect 1006 482 1046 542
rect 1006 390 1046 442
rect 1618 482 1658 542
rect 1618 390 1658 442
rect 2044 430 2084 660
rect 2186 650 2226 659
rect 2044 390 2076 430
rect 2116 390 2125 430
rect 2186 344 2226 610
rect 1671 304 1680 344
rect 1720 304 2226 344
rect 2186 146 2226 304
rect 153 106 162 146
rect 202 106 366 146
rect 406 106 570 146
rect 610 106 774 146
rect 814 106 978 146
rect 1018 106 1284 146
rect 1324 106 1333 146
rect 1643 106 1652 146
rect 1692 106 2084 146
rect 2124 106 2133 146
rect 2186 97 2226 106
rect 2428 220 2468 640
rect 2428 100 2468 180
<< via2 >>
rect 1006 442 1046 482
rect 1618 442 1658 482
<< metal3 >>
rect 997 442 1006 482
rect 1046 442 1618 482
rect 1658 442 1667 482
<< labels >>
rlabel metal1 1100 540 1100 540 0 C1
rlabel metal1 1202 540 1202 540 0 C2
rlabel metal1 1406 540 1406 540 0 CKD
rlabel metal1 1304 240 1304 240 0 VG
rlabel ndiffc 1672 180 1672 180 0 P
rlabel ndiff 1590 156 1590 156 0 N2
rlabel metal2 2206 520 2206 520 0 DB
rlabel metal1 1774 540 1774 540 0 X
rlabel metal1 2002 540 2002 540 0 XB
rlabel metal3 997 442 1667 482 0 CLK
port 1 nsew clock input
rlabel metal2 2044 390 2084 660 0 D
port 2 nsew signal input
rlabel metal2 2428 100 2468 640 0 Q
port 3 nsew signal output
rlabel metal1 0 712 2496 800 0 VDD
port 4 nsew power bidirectional abutment
rlabel metal1 0 -44 2496 44 0 VSS
port 5 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 2496 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1650 4832 2834
rect -2000 -2044 4784 -1650
<< nwell >>
rect -48 350 2832 834
<< nmos >>
rect 105 96 131 276
rect 207 96 233 276
rect 309 96 335 276
rect 411 96 437 276
rect 513 96 539 276
rect 615 96 641 276
rect 717 96 743 276
rect 819 96 845 276
rect 921 96 947 276
rect 1029 96 1055 176
rect 1239 96 1265 216
rect 1347 96 1373 216
rect 1551 96 1577 244
rect 1613 96 1639 244
rect 1721 96 1747 276
rect 1829 96 1855 156
rect 1943 96 1969 156
rect 2113 96 2139 276
rect 2317 96 2343 244
rect 2527 96 2553 140
rect 2635 96 2661 156
<< pmos >>
rect 1029 616 1055 660
rect 1239 460 1265 660
rect 1347 600 1373 660
rect 1829 616 1855 660
rect 1943 616 1969 660
rect 2051 520 2077 660
rect 2113 520 2139 660
rect 2317 436 2343 660
rect 2527 616 2553 660
rect 2635 600 2661 660
<< ndiff >>
rect 37 236 105 276
rect 37 136 51 236
rect 83 136 105 236
rect 37 96 105 136
rect 131 236 207 276
rect 131 136 153 236
rect 185 136 207 236
rect 131 96 207 136
rect 233 236 309 276
rect 233 136 255 236
rect 287 136 309 236
rect 233 96 309 136
rect 335 236 411 276
rect 335 136 357 236
rect 389 136 411 236
rect 335 96 411 136
rect 437 236 513 276
rect 437 136 459 236
rect 491 136 513 236
rect 437 96 513 136
rect 539 236 615 276
rect 539 136 561 236
rect 593 136 615 236
rect 539 96 615 136
rect 641 236 717 276
rect 641 136 663 236
rect 695 136 717 236
rect 641 96 717 136
rect 743 236 819 276
rect 743 136 765 236
rect 797 136 819 236
rect 743 96 819 136
rect 845 236 921 276
rect 845 136 867 236
rect 899 136 921 236
rect 845 96 921 136
rect 947 236 1015 276
rect 947 136 969 236
rect 1001 176 1015 236
rect 1653 244 1721 276
rect 1483 220 1551 244
rect 1001 136 1029 176
rect 947 96 1029 136
rect 1055 152 1129 176
rect 1055 120 1083 152
rect 1115 120 1129 152
rect 1055 96 1129 120
rect 1171 172 1239 216
rect 1171 140 1185 172
rect 1217 140 1239 172
rect 1171 96 1239 140
rect 1265 172 1347 216
rect 1265 140 1287 172
rect 1319 140 1347 172
rect 1265 96 1347 140
rect 1373 172 1441 216
rect 1373 140 1395 172
rect 1427 140 1441 172
rect 1373 96 1441 140
rect 1483 120 1497 220
rect 1529 120 1551 220
rect 1483 96 1551 120
rect 1577 96 1613 244
rect 1639 236 1721 244
rect 1639 136 1667 236
rect 1699 136 1721 236
rect 1639 96 1721 136
rect 1747 236 1815 276
rect 1747 136 1769 236
rect 1801 156 1815 236
rect 1983 236 2113 276
rect 1983 156 1997 236
rect 1801 136 1829 156
rect 1747 96 1829 136
rect 1855 142 1943 156
rect 1855 110 1883 142
rect 1915 110 1943 142
rect 1855 96 1943 110
rect 1969 136 1997 156
rect 2029 136 2113 236
rect 1969 96 2113 136
rect 2139 236 2207 276
rect 2139 136 2161 236
rect 2193 136 2207 236
rect 2139 96 2207 136
rect 2249 220 2317 244
rect 2249 120 2263 220
rect 2295 120 2317 220
rect 2249 96 2317 120
rect 2343 220 2411 244
rect 2343 120 2365 220
rect 2397 120 2411 220
rect 2343 96 2411 120
rect 2453 142 2513 156
rect 2453 110 2467 142
rect 2499 140 2513 142
rect 2567 142 2635 156
rect 2567 140 2581 142
rect 2499 110 2527 140
rect 2453 96 2527 110
rect 2553 110 2581 140
rect 2613 110 2635 142
rect 2553 96 2635 110
rect 2661 142 2729 156
rect 2661 110 2683 142
rect 2715 110 2729 142
rect 2661 96 2729 110
<< pdiff >>
rect 2675 660 2758 684
rect 955 646 1029 660
rect 955 614 969 646
rect 1001 616 1029 646
rect 1055 646 1129 660
rect 1055 616 1083 646
rect 1001 614 1015 616
rect 955 600 1015 614
rect 1069 614 1083 616
rect 1115 614 1129 646
rect 1069 600 1129 614
rect 1171 644 1239 660
rect 1171 476 1185 644
rect 1217 476 1239 644
rect 1171 460 1239 476
rect 1265 644 1347 660
rect 1265 476 1287 644
rect 1319 600 1347 644
rect 1373 646 1441 660
rect 1373 614 1395 646
rect 1427 614 1441 646
rect 1373 600 1441 614
rect 1755 646 1829 660
rect 1755 614 1769 646
rect 1801 616 1829 646
rect 1855 646 1943 660
rect 1855 616 1883 646
rect 1801 614 1815 616
rect 1755 600 1815 614
rect 1319 476 1333 600
rect 1265 460 1333 476
rect 1869 614 1883 616
rect 1915 616 1943 646
rect 1969 640 2051 660
rect 1969 616 1997 640
rect 1915 614 1929 616
rect 1869 600 1929 614
rect 1983 540 1997 616
rect 2029 540 2051 640
rect 1983 520 2051 540
rect 2077 520 2113 660
rect 2139 640 2207 660
rect 2139 540 2161 640
rect 2193 540 2207 640
rect 2139 520 2207 540
rect 2249 632 2317 660
rect 2249 464 2263 632
rect 2295 464 2317 632
rect 2249 436 2317 464
rect 2343 632 2411 660
rect 2343 464 2365 632
rect 2397 464 2411 632
rect 2453 646 2527 660
rect 2453 614 2467 646
rect 2499 616 2527 646
rect 2553 646 2635 660
rect 2553 616 2581 646
rect 2499 614 2513 616
rect 2453 600 2513 614
rect 2343 436 2411 464
rect 2567 614 2581 616
rect 2613 614 2635 646
rect 2567 600 2635 614
rect 2661 646 2758 660
rect 2661 614 2683 646
rect 2715 614 2758 646
rect 2661 600 2758 614
rect 2675 576 2758 600
<< ndiffc >>
rect 51 136 83 236
rect 153 136 185 236
rect 255 136 287 236
rect 357 136 389 236
rect 459 136 491 236
rect 561 136 593 236
rect 663 136 695 236
rect 765 136 797 236
rect 867 136 899 236
rect 969 136 1001 236
rect 1083 120 1115 152
rect 1185 140 1217 172
rect 1287 140 1319 172
rect 1395 140 1427 172
rect 1497 120 1529 220
rect 1667 136 1699 236
rect 1769 136 1801 236
rect 1883 110 1915 142
rect 1997 136 2029 236
rect 2161 136 2193 236
rect 2263 120 2295 220
rect 2365 120 2397 220
rect 2467 110 2499 142
rect 2581 110 2613 142
rect 2683 110 2715 142
<< pdiffc >>
rect 969 614 1001 646
rect 1083 614 1115 646
rect 1185 476 1217 644
rect 1287 476 1319 644
rect 1395 614 1427 646
rect 1769 614 1801 646
rect 1883 614 1915 646
rect 1997 540 2029 640
rect 2161 540 2193 640
rect 2263 464 2295 632
rect 2365 464 2397 632
rect 2467 614 2499 646
rect 2581 614 2613 646
rect 2683 614 2715 646
<< psubdiff >>
rect 0 16 2784 30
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
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2784 16
rect 0 -30 2784 -16
<< nsubdiff >>
rect 0 772 2784 786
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
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2784 772
rect 0 726 2784 740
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
rect 2528 -16 2560 16
rect 2624 -16 2656 16
rect 2720 -16 2752 16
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
rect 2528 740 2560 772
rect 2624 740 2656 772
rect 2720 740 2752 772
<< poly >>
rect 1029 660 1055 696
rect 1239 660 1265 696
rect 1347 660 1373 696
rect 1829 660 1855 696
rect 1943 660 1969 696
rect 2051 660 2077 696
rect 2113 660 2139 696
rect 2317 660 2343 696
rect 2527 660 2553 696
rect 2635 660 2661 696
rect 1029 492 1055 616
rect 989 478 1055 492
rect 989 446 1003 478
rect 1035 446 1055 478
rect 989 432 1055 446
rect 105 340 947 354
rect 105 308 561 340
rect 593 308 947 340
rect 105 294 947 308
rect 105 276 131 294
rect 207 276 233 294
rect 309 276 335 294
rect 411 276 437 294
rect 513 276 539 294
rect 615 276 641 294
rect 717 276 743 294
rect 819 276 845 294
rect 921 276 947 294
rect 1029 176 1055 432
rect 1239 354 1265 460
rect 1347 354 1373 600
rect 1613 478 1673 492
rect 1613 446 1627 478
rect 1659 446 1673 478
rect 1613 432 1673 446
rect 1517 416 1577 430
rect 1517 384 1531 416
rect 1563 384 1577 416
rect 1517 370 1577 384
rect 1101 340 1265 354
rect 1101 308 1115 340
rect 1147 308 1265 340
rect 1101 294 1265 308
rect 1313 340 1373 354
rect 1313 308 1327 340
rect 1359 308 1373 340
rect 1313 294 1373 308
rect 1239 216 1265 294
rect 1347 216 1373 294
rect 1551 244 1577 370
rect 1613 244 1639 432
rect 1681 346 1747 360
rect 1681 314 1695 346
rect 1727 314 1747 346
rect 1681 300 1747 314
rect 1721 276 1747 300
rect 1829 330 1855 616
rect 1943 430 1969 616
rect 1909 416 1969 430
rect 2051 416 2077 520
rect 1909 384 1923 416
rect 1955 384 2077 416
rect 2113 450 2139 520
rect 2113 436 2173 450
rect 2113 404 2127 436
rect 2159 404 2173 436
rect 2113 390 2173 404
rect 1909 370 1969 384
rect 1829 316 1889 330
rect 1829 284 1843 316
rect 1875 284 1889 316
rect 1829 270 1889 284
rect 1829 156 1855 270
rect 1943 156 1969 370
rect 2113 276 2139 390
rect 2317 330 2343 436
rect 2283 316 2343 330
rect 2283 284 2297 316
rect 2329 284 2343 316
rect 2283 270 2343 284
rect 2317 244 2343 270
rect 2527 270 2553 616
rect 2635 400 2661 600
rect 2601 386 2661 400
rect 2601 354 2615 386
rect 2647 354 2661 386
rect 2601 340 2661 354
rect 2527 256 2593 270
rect 2527 224 2547 256
rect 2579 224 2593 256
rect 2527 210 2593 224
rect 2527 140 2553 210
rect 2635 156 2661 340
rect 105 60 131 96
rect 207 60 233 96
rect 309 60 335 96
rect 411 60 437 96
rect 513 60 539 96
rect 615 60 641 96
rect 717 60 743 96
rect 819 60 845 96
rect 921 60 947 96
rect 1029 60 1055 96
rect 1239 60 1265 96
rect 1347 60 1373 96
rect 1551 60 1577 96
rect 1613 60 1639 96
rect 1721 60 1747 96
rect 1829 60 1855 96
rect 1943 60 1969 96
rect 2113 60 2139 96
rect 2317 60 2343 96
rect 2527 60 2553 96
rect 2635 60 2661 96
<< polycont >>
rect 1003 446 1035 478
rect 561 308 593 340
rect 1627 446 1659 478
rect 1531 384 1563 416
rect 1115 308 1147 340
rect 1327 308 1359 340
rect 1695 314 1727 346
rect 1923 384 1955 416
rect 2127 404 2159 436
rect 1843 284 1875 316
rect 2297 284 2329 316
rect 2615 354 2647 386
rect 2547 224 2579 256
<< metal1 >>
rect 0 772 2784 800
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
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2784 772
rect 0 712 2784 740
rect 969 646 1001 712
rect 969 604 1001 614
rect 1083 646 1115 656
rect 998 482 1040 505
rect 998 442 999 482
rect 1039 442 1040 482
rect 998 419 1040 442
rect 1083 350 1115 614
rect 1185 644 1217 654
rect 1083 340 1147 350
rect 551 308 561 340
rect 593 308 603 340
rect 1083 308 1115 340
rect 51 236 83 246
rect 153 236 185 246
rect 51 44 83 136
rect 148 146 153 183
rect 255 236 287 246
rect 185 146 190 183
rect 148 106 149 146
rect 189 106 190 146
rect 148 97 190 106
rect 357 236 389 246
rect 255 44 287 136
rect 352 146 357 183
rect 459 236 491 246
rect 389 146 394 183
rect 352 106 353 146
rect 393 106 394 146
rect 352 97 394 106
rect 561 236 593 308
rect 1083 298 1147 308
rect 1185 340 1217 476
rect 1287 644 1319 712
rect 1287 466 1319 476
rect 1395 646 1427 656
rect 1395 416 1427 614
rect 1769 646 1801 656
rect 1622 482 1664 505
rect 1622 442 1623 482
rect 1663 442 1664 482
rect 1622 419 1664 442
rect 1769 416 1801 614
rect 1883 646 1915 712
rect 1883 604 1915 614
rect 1997 640 2029 650
rect 1923 416 1955 426
rect 1395 384 1531 416
rect 1563 384 1573 416
rect 1769 384 1923 416
rect 1327 340 1359 350
rect 1185 308 1327 340
rect 459 44 491 136
rect 556 146 561 183
rect 663 236 695 246
rect 593 146 598 183
rect 556 106 557 146
rect 597 106 598 146
rect 556 97 598 106
rect 765 236 797 246
rect 663 44 695 136
rect 760 146 765 183
rect 867 236 899 246
rect 797 146 802 183
rect 760 106 761 146
rect 801 106 802 146
rect 760 97 802 106
rect 969 236 1001 246
rect 867 44 899 136
rect 964 146 969 183
rect 1001 146 1006 183
rect 964 106 965 146
rect 1005 106 1006 146
rect 1083 152 1115 298
rect 1185 172 1217 308
rect 1327 298 1359 308
rect 1185 130 1217 140
rect 1282 172 1324 183
rect 1282 146 1287 172
rect 1319 146 1324 172
rect 1083 110 1115 120
rect 964 97 1006 106
rect 1282 106 1283 146
rect 1323 106 1324 146
rect 1395 172 1427 384
rect 1690 350 1732 373
rect 1690 310 1691 350
rect 1731 310 1732 350
rect 1690 287 1732 310
rect 1667 236 1699 246
rect 1395 130 1427 140
rect 1497 220 1529 230
rect 1282 97 1324 106
rect 1497 44 1529 120
rect 1662 146 1667 183
rect 1769 236 1801 384
rect 1923 374 1955 384
rect 1843 316 1875 326
rect 1997 316 2029 540
rect 2161 640 2193 712
rect 2161 530 2193 540
rect 2263 632 2295 712
rect 2467 646 2499 656
rect 2122 440 2164 463
rect 2263 454 2295 464
rect 2365 632 2397 642
rect 2122 400 2123 440
rect 2163 400 2164 440
rect 2122 377 2164 400
rect 2297 316 2329 326
rect 1875 284 2297 316
rect 1843 274 1875 284
rect 1699 146 1704 183
rect 1662 106 1663 146
rect 1703 106 1704 146
rect 1997 236 2029 284
rect 2297 274 2329 284
rect 1769 126 1801 136
rect 1883 142 1915 152
rect 1662 97 1704 106
rect 2161 236 2193 246
rect 1997 126 2029 136
rect 2156 146 2161 183
rect 2263 220 2295 230
rect 2365 229 2397 464
rect 2467 386 2499 614
rect 2581 646 2613 712
rect 2581 604 2613 614
rect 2683 646 2715 656
rect 2683 519 2715 614
rect 2678 510 2720 519
rect 2678 470 2679 510
rect 2719 470 2720 510
rect 2678 461 2720 470
rect 2615 386 2647 396
rect 2462 354 2615 386
rect 2462 350 2504 354
rect 2462 310 2463 350
rect 2503 310 2504 350
rect 2615 344 2647 354
rect 2462 301 2504 310
rect 2193 146 2198 183
rect 1883 44 1915 110
rect 2156 106 2157 146
rect 2197 106 2198 146
rect 2156 97 2198 106
rect 2331 220 2397 229
rect 2331 180 2332 220
rect 2331 171 2365 180
rect 2263 44 2295 120
rect 2365 110 2397 120
rect 2467 142 2499 301
rect 2542 260 2584 283
rect 2542 220 2543 260
rect 2583 220 2584 260
rect 2542 197 2584 220
rect 2467 100 2499 110
rect 2581 142 2613 152
rect 2581 44 2613 110
rect 2683 142 2715 461
rect 2683 100 2715 110
rect 0 16 2784 44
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
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2784 16
rect 0 -44 2784 -16
<< via1 >>
rect 999 478 1039 482
rect 999 446 1003 478
rect 1003 446 1035 478
rect 1035 446 1039 478
rect 999 442 1039 446
rect 149 136 153 146
rect 153 136 185 146
rect 185 136 189 146
rect 149 106 189 136
rect 353 136 357 146
rect 357 136 389 146
rect 389 136 393 146
rect 353 106 393 136
rect 1623 478 1663 482
rect 1623 446 1627 478
rect 1627 446 1659 478
rect 1659 446 1663 478
rect 1623 442 1663 446
rect 557 136 561 146
rect 561 136 593 146
rect 593 136 597 146
rect 557 106 597 136
rect 761 136 765 146
rect 765 136 797 146
rect 797 136 801 146
rect 761 106 801 136
rect 965 136 969 146
rect 969 136 1001 146
rect 1001 136 1005 146
rect 965 106 1005 136
rect 1283 140 1287 146
rect 1287 140 1319 146
rect 1319 140 1323 146
rect 1283 106 1323 140
rect 1691 346 1731 350
rect 1691 314 1695 346
rect 1695 314 1727 346
rect 1727 314 1731 346
rect 1691 310 1731 314
rect 2123 436 2163 440
rect 2123 404 2127 436
rect 2127 404 2159 436
rect 2159 404 2163 436
rect 2123 400 2163 404
rect 1663 136 1667 146
rect 1667 136 1699 146
rect 1699 136 1703 146
rect 1663 106 1703 136
rect 2679 470 2719 510
rect 2463 310 2503 350
rect 2157 136 2161 146
rect 2161 136 2193 146
rect 2193 136 2197 146
rect 2157 106 2197 136
rect 2332 180 2365 220
rect 2365 180 2372 220
rect 2543 256 2583 260
rect 2543 224 2547 256
rect 2547 224 2579 256
rect 2579 224 2583 256
rect 2543 220 2583 224
<< metal2 >>
rect 999 482 1039 542
rect 999 390 1039 442
rect 1623 482 1663 542
rect 1623 390 1663 442
rect 2679 510 2719 520
rect 2679 440 2719 470
rect 2114 400 2123 440
rect 2163 400 2719 440
rect 1682 310 1691 350
rect 1731 310 2463 350
rect 2503 310 2512 350
rect 2332 220 2372 260
rect 140 106 149 146
rect 189 106 353 146
rect 393 106 557 146
rect 597 106 761 146
rect 801 106 965 146
rect 1005 106 1283 146
rect 1323 106 1332 146
rect 1654 106 1663 146
rect 1703 106 2157 146
rect 2197 106 2206 146
rect 2332 100 2372 180
rect 2524 220 2543 260
rect 2583 220 2592 260
rect 2524 100 2564 220
<< via2 >>
rect 999 442 1039 482
rect 1623 442 1663 482
<< metal3 >>
rect 990 442 999 482
rect 1039 442 1623 482
rect 1663 442 1672 482
<< labels >>
rlabel metal1 1099 540 1099 540 0 C1
rlabel pdiffc 1201 540 1201 540 0 C2
rlabel metal1 1411 540 1411 540 0 CKD
rlabel space 1303 240 1303 240 0 VG
rlabel ndiffc 1683 180 1683 180 0 P
rlabel ndiff 1595 156 1595 156 0 N2
rlabel metal1 2483 540 2483 540 0 DB
rlabel metal1 2699 540 2699 540 0 DI
rlabel metal1 1785 540 1785 540 0 X
rlabel metal1 2013 540 2013 540 0 XB
rlabel metal3 990 442 1672 482 0 CLK
port 1 nsew clock input
rlabel metal2 2524 100 2564 260 0 D
port 2 nsew signal input
rlabel metal2 2332 100 2372 260 0 Q
port 3 nsew signal output
rlabel metal1 0 712 2784 800 0 VDD
port 4 nsew power bidirectional abutment
rlabel metal1 0 -44 2784 44 0 VSS
port 5 nsew ground bidirectional abutment
rlabel pdiff 2095 610 2095 610 0 NU
<< properties >>
string FIXED_BBOX 0 0 2784 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>

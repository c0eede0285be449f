magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1650 4640 2834
rect -2000 -2044 4592 -1650
<< nwell >>
rect -48 350 2640 834
<< nmos >>
rect 117 96 143 276
rect 219 96 245 276
rect 321 96 347 276
rect 423 96 449 276
rect 525 96 551 276
rect 627 96 653 276
rect 729 96 755 276
rect 831 96 857 276
rect 933 96 959 276
rect 1035 96 1061 276
rect 1239 96 1265 276
rect 1341 96 1367 276
rect 1545 96 1571 244
rect 1607 96 1633 244
rect 1709 96 1735 244
rect 1817 96 1843 156
rect 1931 96 1957 156
rect 2101 96 2127 244
rect 2305 96 2331 156
rect 2413 96 2439 244
<< pmos >>
rect 1035 600 1061 660
rect 1239 600 1265 660
rect 1341 600 1367 660
rect 1817 616 1843 660
rect 1931 616 1957 660
rect 2039 560 2065 660
rect 2101 560 2127 660
rect 2305 600 2331 660
rect 2413 436 2439 660
<< ndiff >>
rect 49 236 117 276
rect 49 136 63 236
rect 95 136 117 236
rect 49 96 117 136
rect 143 236 219 276
rect 143 136 165 236
rect 197 136 219 236
rect 143 96 219 136
rect 245 236 321 276
rect 245 136 267 236
rect 299 136 321 236
rect 245 96 321 136
rect 347 236 423 276
rect 347 136 369 236
rect 401 136 423 236
rect 347 96 423 136
rect 449 236 525 276
rect 449 136 471 236
rect 503 136 525 236
rect 449 96 525 136
rect 551 236 627 276
rect 551 136 573 236
rect 605 136 627 236
rect 551 96 627 136
rect 653 236 729 276
rect 653 136 675 236
rect 707 136 729 236
rect 653 96 729 136
rect 755 236 831 276
rect 755 136 777 236
rect 809 136 831 236
rect 755 96 831 136
rect 857 236 933 276
rect 857 136 879 236
rect 911 136 933 236
rect 857 96 933 136
rect 959 236 1035 276
rect 959 136 981 236
rect 1013 136 1035 236
rect 959 96 1035 136
rect 1061 236 1129 276
rect 1061 136 1083 236
rect 1115 136 1129 236
rect 1061 96 1129 136
rect 1171 236 1239 276
rect 1171 136 1185 236
rect 1217 136 1239 236
rect 1171 96 1239 136
rect 1265 236 1341 276
rect 1265 136 1287 236
rect 1319 136 1341 236
rect 1265 96 1341 136
rect 1367 236 1435 276
rect 1367 136 1389 236
rect 1421 136 1435 236
rect 1367 96 1435 136
rect 1477 220 1545 244
rect 1477 120 1491 220
rect 1523 120 1545 220
rect 1477 96 1545 120
rect 1571 96 1607 244
rect 1633 220 1709 244
rect 1633 120 1655 220
rect 1687 120 1709 220
rect 1633 96 1709 120
rect 1735 220 1803 244
rect 1735 120 1757 220
rect 1789 156 1803 220
rect 1971 220 2101 244
rect 1971 156 1985 220
rect 1789 120 1817 156
rect 1735 96 1817 120
rect 1843 142 1931 156
rect 1843 110 1871 142
rect 1903 110 1931 142
rect 1843 96 1931 110
rect 1957 120 1985 156
rect 2017 120 2101 220
rect 1957 96 2101 120
rect 2127 220 2195 244
rect 2127 120 2149 220
rect 2181 120 2195 220
rect 2345 220 2413 244
rect 2345 156 2359 220
rect 2127 96 2195 120
rect 2237 142 2305 156
rect 2237 110 2251 142
rect 2283 110 2305 142
rect 2237 96 2305 110
rect 2331 120 2359 156
rect 2391 120 2413 220
rect 2331 96 2413 120
rect 2439 220 2507 244
rect 2439 120 2461 220
rect 2493 120 2507 220
rect 2439 96 2507 120
<< pdiff >>
rect 2453 660 2566 684
rect 967 646 1035 660
rect 967 614 981 646
rect 1013 614 1035 646
rect 967 600 1035 614
rect 1061 646 1129 660
rect 1061 614 1083 646
rect 1115 614 1129 646
rect 1061 600 1129 614
rect 1171 646 1239 660
rect 1171 614 1185 646
rect 1217 614 1239 646
rect 1171 600 1239 614
rect 1265 646 1341 660
rect 1265 614 1287 646
rect 1319 614 1341 646
rect 1265 600 1341 614
rect 1367 646 1435 660
rect 1367 614 1389 646
rect 1421 614 1435 646
rect 1367 600 1435 614
rect 1743 646 1817 660
rect 1743 614 1757 646
rect 1789 616 1817 646
rect 1843 646 1931 660
rect 1843 616 1871 646
rect 1789 614 1803 616
rect 1743 600 1803 614
rect 1857 614 1871 616
rect 1903 616 1931 646
rect 1957 626 2039 660
rect 1957 616 1985 626
rect 1903 614 1917 616
rect 1857 600 1917 614
rect 1971 594 1985 616
rect 2017 594 2039 626
rect 1971 560 2039 594
rect 2065 560 2101 660
rect 2127 626 2195 660
rect 2127 594 2149 626
rect 2181 594 2195 626
rect 2237 646 2305 660
rect 2237 614 2251 646
rect 2283 614 2305 646
rect 2237 600 2305 614
rect 2331 632 2413 660
rect 2331 600 2359 632
rect 2127 560 2195 594
rect 2345 464 2359 600
rect 2391 464 2413 632
rect 2345 436 2413 464
rect 2439 632 2566 660
rect 2439 464 2461 632
rect 2493 464 2566 632
rect 2439 436 2566 464
rect 2453 412 2566 436
<< ndiffc >>
rect 63 136 95 236
rect 165 136 197 236
rect 267 136 299 236
rect 369 136 401 236
rect 471 136 503 236
rect 573 136 605 236
rect 675 136 707 236
rect 777 136 809 236
rect 879 136 911 236
rect 981 136 1013 236
rect 1083 136 1115 236
rect 1185 136 1217 236
rect 1287 136 1319 236
rect 1389 136 1421 236
rect 1491 120 1523 220
rect 1655 120 1687 220
rect 1757 120 1789 220
rect 1871 110 1903 142
rect 1985 120 2017 220
rect 2149 120 2181 220
rect 2251 110 2283 142
rect 2359 120 2391 220
rect 2461 120 2493 220
<< pdiffc >>
rect 981 614 1013 646
rect 1083 614 1115 646
rect 1185 614 1217 646
rect 1287 614 1319 646
rect 1389 614 1421 646
rect 1757 614 1789 646
rect 1871 614 1903 646
rect 1985 594 2017 626
rect 2149 594 2181 626
rect 2251 614 2283 646
rect 2359 464 2391 632
rect 2461 464 2493 632
<< psubdiff >>
rect 0 16 2592 30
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
rect 2560 -16 2592 16
rect 0 -30 2592 -16
<< nsubdiff >>
rect 0 772 2592 786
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
rect 2560 740 2592 772
rect 0 726 2592 740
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
<< poly >>
rect 1035 660 1061 696
rect 1239 660 1265 696
rect 1341 660 1367 696
rect 1817 660 1843 696
rect 1931 660 1957 696
rect 2039 660 2065 696
rect 2101 660 2127 696
rect 2305 660 2331 696
rect 2413 660 2439 696
rect 1035 492 1061 600
rect 995 478 1061 492
rect 995 446 1009 478
rect 1041 446 1061 478
rect 995 432 1061 446
rect 117 340 959 354
rect 117 308 573 340
rect 605 308 959 340
rect 117 294 959 308
rect 117 276 143 294
rect 219 276 245 294
rect 321 276 347 294
rect 423 276 449 294
rect 525 276 551 294
rect 627 276 653 294
rect 729 276 755 294
rect 831 276 857 294
rect 933 276 959 294
rect 1035 276 1061 432
rect 1239 354 1265 600
rect 1341 354 1367 600
rect 1607 478 1667 492
rect 1607 446 1621 478
rect 1653 446 1667 478
rect 1607 432 1667 446
rect 1511 416 1571 430
rect 1511 384 1525 416
rect 1557 384 1571 416
rect 1511 370 1571 384
rect 1101 340 1265 354
rect 1101 308 1115 340
rect 1147 308 1265 340
rect 1101 294 1265 308
rect 1307 340 1367 354
rect 1307 308 1321 340
rect 1353 308 1367 340
rect 1307 294 1367 308
rect 1239 276 1265 294
rect 1341 276 1367 294
rect 1545 244 1571 370
rect 1607 244 1633 432
rect 1669 340 1735 354
rect 1669 308 1683 340
rect 1715 308 1735 340
rect 1669 294 1735 308
rect 1709 244 1735 294
rect 1817 330 1843 616
rect 1931 430 1957 616
rect 1897 416 1957 430
rect 2039 416 2065 560
rect 1897 384 1911 416
rect 1943 384 2065 416
rect 2101 440 2127 560
rect 2305 440 2331 600
rect 2101 426 2161 440
rect 2101 394 2115 426
rect 2147 394 2161 426
rect 1897 370 1957 384
rect 1817 316 1877 330
rect 1817 284 1831 316
rect 1863 284 1877 316
rect 1817 270 1877 284
rect 1817 156 1843 270
rect 1931 156 1957 370
rect 2101 380 2161 394
rect 2271 426 2331 440
rect 2271 394 2285 426
rect 2317 394 2331 426
rect 2271 380 2331 394
rect 2101 244 2127 380
rect 2305 156 2331 380
rect 2413 330 2439 436
rect 2379 316 2439 330
rect 2379 284 2393 316
rect 2425 284 2439 316
rect 2379 270 2439 284
rect 2413 244 2439 270
rect 117 60 143 96
rect 219 60 245 96
rect 321 60 347 96
rect 423 60 449 96
rect 525 60 551 96
rect 627 60 653 96
rect 729 60 755 96
rect 831 60 857 96
rect 933 60 959 96
rect 1035 60 1061 96
rect 1239 60 1265 96
rect 1341 60 1367 96
rect 1545 60 1571 96
rect 1607 60 1633 96
rect 1709 60 1735 96
rect 1817 60 1843 96
rect 1931 60 1957 96
rect 2101 60 2127 96
rect 2305 60 2331 96
rect 2413 60 2439 96
<< polycont >>
rect 1009 446 1041 478
rect 573 308 605 340
rect 1621 446 1653 478
rect 1525 384 1557 416
rect 1115 308 1147 340
rect 1321 308 1353 340
rect 1683 308 1715 340
rect 1911 384 1943 416
rect 2115 394 2147 426
rect 1831 284 1863 316
rect 2285 394 2317 426
rect 2393 284 2425 316
<< metal1 >>
rect 0 772 2592 800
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
rect 2560 740 2592 772
rect 0 712 2592 740
rect 981 646 1013 712
rect 981 604 1013 614
rect 1083 646 1115 656
rect 1004 482 1046 505
rect 1004 442 1005 482
rect 1045 442 1046 482
rect 1004 419 1046 442
rect 1083 350 1115 614
rect 1185 646 1217 656
rect 1083 340 1147 350
rect 563 308 573 340
rect 605 308 615 340
rect 1083 308 1115 340
rect 63 236 95 246
rect 165 236 197 246
rect 63 44 95 136
rect 160 146 165 183
rect 267 236 299 246
rect 197 146 202 183
rect 160 106 161 146
rect 201 106 202 146
rect 160 97 202 106
rect 369 236 401 246
rect 267 44 299 136
rect 364 146 369 183
rect 471 236 503 246
rect 401 146 406 183
rect 364 106 365 146
rect 405 106 406 146
rect 364 97 406 106
rect 573 236 605 308
rect 1083 298 1147 308
rect 1185 340 1217 614
rect 1287 646 1319 712
rect 1287 604 1319 614
rect 1389 646 1421 656
rect 1389 416 1421 614
rect 1757 646 1789 656
rect 1616 482 1658 505
rect 1616 442 1617 482
rect 1657 442 1658 482
rect 1616 419 1658 442
rect 1757 416 1789 614
rect 1871 646 1903 712
rect 1871 604 1903 614
rect 1985 626 2017 636
rect 1911 416 1943 426
rect 1389 384 1525 416
rect 1557 384 1567 416
rect 1757 384 1911 416
rect 1321 340 1353 350
rect 1185 308 1321 340
rect 471 44 503 136
rect 568 146 573 183
rect 675 236 707 246
rect 605 146 610 183
rect 568 106 569 146
rect 609 106 610 146
rect 568 97 610 106
rect 777 236 809 246
rect 675 44 707 136
rect 772 146 777 183
rect 879 236 911 246
rect 809 146 814 183
rect 772 106 773 146
rect 813 106 814 146
rect 772 97 814 106
rect 981 236 1013 246
rect 879 44 911 136
rect 976 146 981 183
rect 1083 236 1115 298
rect 1013 146 1018 183
rect 976 106 977 146
rect 1017 106 1018 146
rect 1083 126 1115 136
rect 1185 236 1217 308
rect 1321 298 1353 308
rect 1287 236 1319 246
rect 1185 126 1217 136
rect 1282 146 1287 183
rect 1389 236 1421 384
rect 1678 344 1720 367
rect 1678 304 1679 344
rect 1719 304 1720 344
rect 1678 281 1720 304
rect 1319 146 1324 183
rect 976 97 1018 106
rect 1282 106 1283 146
rect 1323 106 1324 146
rect 1389 126 1421 136
rect 1491 220 1523 230
rect 1282 97 1324 106
rect 1655 220 1687 230
rect 1491 44 1523 120
rect 1650 146 1655 183
rect 1757 220 1789 384
rect 1911 374 1943 384
rect 1831 316 1863 326
rect 1985 316 2017 594
rect 2149 626 2181 712
rect 2149 584 2181 594
rect 2246 650 2288 668
rect 2246 610 2247 650
rect 2287 610 2288 650
rect 2246 580 2288 610
rect 2359 632 2391 712
rect 2359 454 2391 464
rect 2461 632 2493 642
rect 2136 436 2178 439
rect 2115 430 2178 436
rect 2115 426 2137 430
rect 2177 426 2178 430
rect 2285 426 2317 436
rect 2177 394 2285 426
rect 2115 390 2137 394
rect 2177 390 2178 394
rect 2115 384 2178 390
rect 2285 384 2317 394
rect 2136 381 2178 384
rect 2393 316 2425 326
rect 1863 284 2393 316
rect 1831 274 1863 284
rect 1687 146 1692 183
rect 1650 106 1651 146
rect 1691 106 1692 146
rect 1985 220 2017 284
rect 2393 274 2425 284
rect 1757 110 1789 120
rect 1871 142 1903 152
rect 2149 220 2181 230
rect 1985 110 2017 120
rect 2144 146 2149 183
rect 2359 220 2391 230
rect 2461 229 2493 464
rect 2181 146 2186 183
rect 1650 97 1692 106
rect 1871 44 1903 110
rect 2144 106 2145 146
rect 2185 106 2186 146
rect 2144 97 2186 106
rect 2246 146 2288 183
rect 2246 106 2247 146
rect 2287 106 2288 146
rect 2246 97 2288 106
rect 2427 220 2493 229
rect 2427 180 2428 220
rect 2427 171 2461 180
rect 2359 44 2391 120
rect 2461 110 2493 120
rect 0 16 2592 44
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
rect 2560 -16 2592 16
rect 0 -44 2592 -16
<< via1 >>
rect 1005 478 1045 482
rect 1005 446 1009 478
rect 1009 446 1041 478
rect 1041 446 1045 478
rect 1005 442 1045 446
rect 161 136 165 146
rect 165 136 197 146
rect 197 136 201 146
rect 161 106 201 136
rect 365 136 369 146
rect 369 136 401 146
rect 401 136 405 146
rect 365 106 405 136
rect 1617 478 1657 482
rect 1617 446 1621 478
rect 1621 446 1653 478
rect 1653 446 1657 478
rect 1617 442 1657 446
rect 569 136 573 146
rect 573 136 605 146
rect 605 136 609 146
rect 569 106 609 136
rect 773 136 777 146
rect 777 136 809 146
rect 809 136 813 146
rect 773 106 813 136
rect 977 136 981 146
rect 981 136 1013 146
rect 1013 136 1017 146
rect 977 106 1017 136
rect 1679 340 1719 344
rect 1679 308 1683 340
rect 1683 308 1715 340
rect 1715 308 1719 340
rect 1679 304 1719 308
rect 1283 136 1287 146
rect 1287 136 1319 146
rect 1319 136 1323 146
rect 1283 106 1323 136
rect 2247 646 2287 650
rect 2247 614 2251 646
rect 2251 614 2283 646
rect 2283 614 2287 646
rect 2247 610 2287 614
rect 2137 426 2177 430
rect 2137 394 2147 426
rect 2147 394 2177 426
rect 2137 390 2177 394
rect 1651 120 1655 146
rect 1655 120 1687 146
rect 1687 120 1691 146
rect 1651 106 1691 120
rect 2145 120 2149 146
rect 2149 120 2181 146
rect 2181 120 2185 146
rect 2145 106 2185 120
rect 2247 142 2287 146
rect 2247 110 2251 142
rect 2251 110 2283 142
rect 2283 110 2287 142
rect 2247 106 2287 110
rect 2428 180 2461 220
rect 2461 180 2468 220
<< metal2 >>
rect 1005 482 1045 542
rect 1005 390 1045 442
rect 1617 482 1657 542
rect 1617 390 1657 442
rect 2044 430 2084 660
rect 2247 650 2287 659
rect 2044 390 2137 430
rect 2177 390 2186 430
rect 2247 344 2287 610
rect 1670 304 1679 344
rect 1719 304 2287 344
rect 2247 146 2287 304
rect 152 106 161 146
rect 201 106 365 146
rect 405 106 569 146
rect 609 106 773 146
rect 813 106 977 146
rect 1017 106 1283 146
rect 1323 106 1332 146
rect 1642 106 1651 146
rect 1691 106 2145 146
rect 2185 106 2194 146
rect 2247 97 2287 106
rect 2428 220 2468 640
rect 2428 100 2468 180
<< via2 >>
rect 1005 442 1045 482
rect 1617 442 1657 482
<< metal3 >>
rect 996 442 1005 482
rect 1045 442 1617 482
rect 1657 442 1666 482
<< labels >>
rlabel metal1 1099 540 1099 540 0 C1
rlabel metal1 1201 540 1201 540 0 C2
rlabel metal1 1405 540 1405 540 0 CKD
rlabel metal1 1303 240 1303 240 0 VG
rlabel ndiffc 1671 180 1671 180 0 P
rlabel ndiff 1589 156 1589 156 0 N2
rlabel metal2 2267 520 2267 520 0 DB
rlabel metal1 1773 540 1773 540 0 X
rlabel metal1 2001 540 2001 540 0 XB
rlabel metal3 996 442 1666 482 0 CLK
port 1 nsew clock input
rlabel metal2 2044 390 2084 660 0 D
port 2 nsew signal input
rlabel metal2 2428 100 2468 640 0 Q
port 3 nsew signal output
rlabel metal1 0 712 2592 800 0 VDD
port 4 nsew power bidirectional abutment
rlabel metal1 0 -44 2592 44 0 VSS
port 5 nsew ground bidirectional abutment
rlabel pdiff 2083 610 2083 610 0 NU
<< properties >>
string FIXED_BBOX 0 0 2592 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>

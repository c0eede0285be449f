magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2048 -1650 3584 2834
rect -2000 -2044 3536 -1650
<< nwell >>
rect -48 350 1584 834
<< nmos >>
rect 94 96 120 156
rect 196 96 222 156
rect 400 96 426 156
rect 508 96 534 244
rect 610 96 636 244
rect 672 96 698 244
rect 774 96 800 244
rect 882 96 908 156
rect 996 96 1022 156
rect 1104 96 1130 244
rect 1308 96 1334 156
rect 1416 96 1442 244
<< pmos >>
rect 94 600 120 660
rect 196 600 222 660
rect 400 600 426 660
rect 882 616 908 660
rect 996 616 1022 660
rect 1308 600 1334 660
rect 1416 436 1442 660
<< ndiff >>
rect 440 220 508 244
rect 440 156 454 220
rect 26 142 94 156
rect 26 110 40 142
rect 72 110 94 142
rect 26 96 94 110
rect 120 142 196 156
rect 120 110 142 142
rect 174 110 196 142
rect 120 96 196 110
rect 222 142 290 156
rect 222 110 244 142
rect 276 110 290 142
rect 222 96 290 110
rect 332 142 400 156
rect 332 110 346 142
rect 378 110 400 142
rect 332 96 400 110
rect 426 120 454 156
rect 486 120 508 220
rect 426 96 508 120
rect 534 220 610 244
rect 534 120 556 220
rect 588 120 610 220
rect 534 96 610 120
rect 636 96 672 244
rect 698 220 774 244
rect 698 120 720 220
rect 752 120 774 220
rect 698 96 774 120
rect 800 220 868 244
rect 800 120 822 220
rect 854 156 868 220
rect 1036 220 1104 244
rect 1036 156 1050 220
rect 854 120 882 156
rect 800 96 882 120
rect 908 142 996 156
rect 908 110 936 142
rect 968 110 996 142
rect 908 96 996 110
rect 1022 120 1050 156
rect 1082 120 1104 220
rect 1022 96 1104 120
rect 1130 220 1198 244
rect 1130 120 1152 220
rect 1184 120 1198 220
rect 1348 220 1416 244
rect 1348 156 1362 220
rect 1130 96 1198 120
rect 1240 142 1308 156
rect 1240 110 1254 142
rect 1286 110 1308 142
rect 1240 96 1308 110
rect 1334 120 1362 156
rect 1394 120 1416 220
rect 1334 96 1416 120
rect 1442 220 1510 244
rect 1442 120 1464 220
rect 1496 120 1510 220
rect 1442 96 1510 120
<< pdiff >>
rect 26 660 80 684
rect 1456 660 1510 684
rect 26 646 94 660
rect 26 614 40 646
rect 72 614 94 646
rect 26 600 94 614
rect 120 646 196 660
rect 120 614 142 646
rect 174 614 196 646
rect 120 600 196 614
rect 222 646 290 660
rect 222 614 244 646
rect 276 614 290 646
rect 222 600 290 614
rect 332 646 400 660
rect 332 614 346 646
rect 378 614 400 646
rect 332 600 400 614
rect 426 646 500 660
rect 426 614 454 646
rect 486 614 500 646
rect 426 600 500 614
rect 808 646 882 660
rect 808 614 822 646
rect 854 616 882 646
rect 908 646 996 660
rect 908 616 936 646
rect 854 614 868 616
rect 808 600 868 614
rect 26 576 80 600
rect 922 614 936 616
rect 968 616 996 646
rect 1022 646 1096 660
rect 1022 616 1050 646
rect 968 614 982 616
rect 922 600 982 614
rect 1036 614 1050 616
rect 1082 614 1096 646
rect 1036 600 1096 614
rect 1240 646 1308 660
rect 1240 614 1254 646
rect 1286 614 1308 646
rect 1240 600 1308 614
rect 1334 632 1416 660
rect 1334 600 1362 632
rect 1348 464 1362 600
rect 1394 464 1416 632
rect 1348 436 1416 464
rect 1442 632 1510 660
rect 1442 464 1464 632
rect 1496 464 1510 632
rect 1442 436 1510 464
rect 1456 412 1510 436
<< ndiffc >>
rect 40 110 72 142
rect 142 110 174 142
rect 244 110 276 142
rect 346 110 378 142
rect 454 120 486 220
rect 556 120 588 220
rect 720 120 752 220
rect 822 120 854 220
rect 936 110 968 142
rect 1050 120 1082 220
rect 1152 120 1184 220
rect 1254 110 1286 142
rect 1362 120 1394 220
rect 1464 120 1496 220
<< pdiffc >>
rect 40 614 72 646
rect 142 614 174 646
rect 244 614 276 646
rect 346 614 378 646
rect 454 614 486 646
rect 822 614 854 646
rect 936 614 968 646
rect 1050 614 1082 646
rect 1254 614 1286 646
rect 1362 464 1394 632
rect 1464 464 1496 632
<< psubdiff >>
rect 0 16 1536 30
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
rect 1504 -16 1536 16
rect 0 -30 1536 -16
<< nsubdiff >>
rect 0 772 1536 786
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
rect 1504 740 1536 772
rect 0 726 1536 740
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
<< poly >>
rect 94 660 120 696
rect 196 660 222 696
rect 400 660 426 696
rect 882 660 908 696
rect 996 660 1022 696
rect 1308 660 1334 696
rect 1416 660 1442 696
rect 94 492 120 600
rect 94 478 160 492
rect 94 446 114 478
rect 146 446 160 478
rect 94 432 160 446
rect 94 156 120 432
rect 196 330 222 600
rect 400 330 426 600
rect 672 478 732 492
rect 672 446 686 478
rect 718 446 732 478
rect 672 432 732 446
rect 576 392 636 406
rect 576 360 590 392
rect 622 360 636 392
rect 576 346 636 360
rect 162 316 222 330
rect 162 284 176 316
rect 208 284 222 316
rect 162 270 222 284
rect 262 316 426 330
rect 262 284 276 316
rect 308 284 426 316
rect 262 270 426 284
rect 474 316 534 330
rect 474 284 488 316
rect 520 284 534 316
rect 474 270 534 284
rect 196 156 222 270
rect 400 156 426 270
rect 508 244 534 270
rect 610 244 636 346
rect 672 244 698 432
rect 734 340 800 354
rect 734 308 748 340
rect 780 308 800 340
rect 734 294 800 308
rect 774 244 800 294
rect 882 330 908 616
rect 996 430 1022 616
rect 1308 440 1334 600
rect 962 416 1022 430
rect 962 384 976 416
rect 1008 384 1022 416
rect 962 370 1022 384
rect 882 316 942 330
rect 882 284 896 316
rect 928 284 942 316
rect 882 270 942 284
rect 882 156 908 270
rect 996 156 1022 370
rect 1104 426 1164 440
rect 1104 394 1118 426
rect 1150 394 1164 426
rect 1104 380 1164 394
rect 1274 426 1334 440
rect 1274 394 1288 426
rect 1320 394 1334 426
rect 1274 380 1334 394
rect 1104 244 1130 380
rect 1308 156 1334 380
rect 1416 330 1442 436
rect 1382 316 1442 330
rect 1382 284 1396 316
rect 1428 284 1442 316
rect 1382 270 1442 284
rect 1416 244 1442 270
rect 94 60 120 96
rect 196 60 222 96
rect 400 60 426 96
rect 508 60 534 96
rect 610 60 636 96
rect 672 60 698 96
rect 774 60 800 96
rect 882 60 908 96
rect 996 60 1022 96
rect 1104 60 1130 96
rect 1308 60 1334 96
rect 1416 60 1442 96
<< polycont >>
rect 114 446 146 478
rect 686 446 718 478
rect 590 360 622 392
rect 176 284 208 316
rect 276 284 308 316
rect 488 284 520 316
rect 748 308 780 340
rect 976 384 1008 416
rect 896 284 928 316
rect 1118 394 1150 426
rect 1288 394 1320 426
rect 1396 284 1428 316
<< metal1 >>
rect 0 772 1536 800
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
rect 1504 740 1536 772
rect 0 712 1536 740
rect 40 646 72 656
rect 40 316 72 614
rect 142 646 174 712
rect 142 604 174 614
rect 244 646 276 656
rect 109 482 151 505
rect 109 442 110 482
rect 150 442 151 482
rect 109 419 151 442
rect 244 326 276 614
rect 346 646 378 656
rect 346 392 378 614
rect 454 646 486 712
rect 454 604 486 614
rect 822 646 854 656
rect 681 482 723 505
rect 681 442 682 482
rect 722 442 723 482
rect 681 419 723 442
rect 822 416 854 614
rect 936 646 968 712
rect 936 604 968 614
rect 1050 646 1082 656
rect 976 416 1008 426
rect 346 360 590 392
rect 622 360 632 392
rect 822 384 976 416
rect 176 316 208 326
rect 40 284 176 316
rect 40 142 72 284
rect 176 274 208 284
rect 244 316 308 326
rect 244 284 276 316
rect 244 274 308 284
rect 40 100 72 110
rect 137 146 179 183
rect 137 106 138 146
rect 178 106 179 146
rect 137 97 179 106
rect 244 142 276 274
rect 244 100 276 110
rect 346 142 378 360
rect 743 344 785 367
rect 454 284 488 316
rect 520 284 530 316
rect 743 304 744 344
rect 784 304 785 344
rect 454 220 486 284
rect 743 281 785 304
rect 346 100 378 110
rect 449 146 454 183
rect 556 220 588 230
rect 486 146 491 183
rect 449 106 450 146
rect 490 106 491 146
rect 449 97 491 106
rect 720 220 752 230
rect 556 44 588 120
rect 715 146 720 183
rect 822 220 854 384
rect 976 374 1008 384
rect 896 316 928 326
rect 1050 316 1082 614
rect 1249 650 1291 668
rect 1249 610 1250 650
rect 1290 610 1291 650
rect 1249 580 1291 610
rect 1362 632 1394 712
rect 1362 454 1394 464
rect 1464 632 1496 642
rect 1139 436 1181 439
rect 1118 430 1181 436
rect 1118 426 1140 430
rect 1180 426 1181 430
rect 1288 426 1320 436
rect 1180 394 1288 426
rect 1118 390 1140 394
rect 1180 390 1181 394
rect 1118 384 1181 390
rect 1288 384 1320 394
rect 1139 381 1181 384
rect 1396 316 1428 326
rect 928 284 1396 316
rect 896 274 928 284
rect 752 146 757 183
rect 715 106 716 146
rect 756 106 757 146
rect 1050 220 1082 284
rect 1396 274 1428 284
rect 822 110 854 120
rect 936 142 968 152
rect 1152 220 1184 230
rect 1050 110 1082 120
rect 1147 146 1152 183
rect 1362 220 1394 230
rect 1184 146 1189 183
rect 715 97 757 106
rect 936 44 968 110
rect 1147 106 1148 146
rect 1188 106 1189 146
rect 1147 97 1189 106
rect 1249 146 1291 183
rect 1249 106 1250 146
rect 1290 106 1291 146
rect 1249 97 1291 106
rect 1362 44 1394 120
rect 1464 229 1496 464
rect 1464 220 1509 229
rect 1508 180 1509 220
rect 1496 171 1509 180
rect 1464 110 1496 120
rect 0 16 1536 44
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
rect 1504 -16 1536 16
rect 0 -44 1536 -16
<< via1 >>
rect 110 478 150 482
rect 110 446 114 478
rect 114 446 146 478
rect 146 446 150 478
rect 110 442 150 446
rect 682 478 722 482
rect 682 446 686 478
rect 686 446 718 478
rect 718 446 722 478
rect 682 442 722 446
rect 138 142 178 146
rect 138 110 142 142
rect 142 110 174 142
rect 174 110 178 142
rect 138 106 178 110
rect 744 340 784 344
rect 744 308 748 340
rect 748 308 780 340
rect 780 308 784 340
rect 744 304 784 308
rect 450 120 454 146
rect 454 120 486 146
rect 486 120 490 146
rect 450 106 490 120
rect 1250 646 1290 650
rect 1250 614 1254 646
rect 1254 614 1286 646
rect 1286 614 1290 646
rect 1250 610 1290 614
rect 1140 426 1180 430
rect 1140 394 1150 426
rect 1150 394 1180 426
rect 1140 390 1180 394
rect 716 120 720 146
rect 720 120 752 146
rect 752 120 756 146
rect 716 106 756 120
rect 1148 120 1152 146
rect 1152 120 1184 146
rect 1184 120 1188 146
rect 1148 106 1188 120
rect 1250 142 1290 146
rect 1250 110 1254 142
rect 1254 110 1286 142
rect 1286 110 1290 142
rect 1250 106 1290 110
rect 1468 180 1496 220
rect 1496 180 1508 220
<< metal2 >>
rect 110 482 150 542
rect 110 390 150 442
rect 682 482 722 542
rect 682 390 722 442
rect 1084 430 1124 660
rect 1250 650 1290 659
rect 1084 390 1140 430
rect 1180 390 1189 430
rect 1250 344 1290 610
rect 735 304 744 344
rect 784 304 1290 344
rect 1250 146 1290 304
rect 129 106 138 146
rect 178 106 450 146
rect 490 106 499 146
rect 707 106 716 146
rect 756 106 1148 146
rect 1188 106 1197 146
rect 1250 97 1290 106
rect 1468 220 1508 640
rect 1468 100 1508 180
<< via2 >>
rect 110 442 150 482
rect 682 442 722 482
<< metal3 >>
rect 101 442 110 482
rect 150 442 682 482
rect 722 442 731 482
<< labels >>
rlabel metal1 56 540 56 540 0 C1
rlabel metal1 260 540 260 540 0 C2
rlabel metal1 362 540 362 540 0 CKD
rlabel metal1 470 240 470 240 0 VG
rlabel ndiffc 736 180 736 180 0 P
rlabel ndiff 654 156 654 156 0 N2
rlabel metal2 1270 520 1270 520 0 DB
rlabel metal1 838 540 838 540 0 X
rlabel metal1 1066 540 1066 540 0 XB
rlabel metal3 101 442 731 482 0 CLK
port 1 nsew clock input
rlabel metal2 1084 390 1124 660 0 D
port 2 nsew signal input
rlabel metal2 1468 100 1508 640 0 Q
port 3 nsew signal output
rlabel metal1 0 712 1536 800 0 VDD
port 4 nsew power bidirectional abutment
rlabel metal1 0 -44 1536 44 0 VSS
port 5 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1536 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>

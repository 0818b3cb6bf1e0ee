magic
tech sky130A
magscale 1 2
timestamp 1798134216
<< nbase >>
rect -594 2478 594 3666
rect 942 2478 2130 3666
rect 2478 2478 3666 3666
rect -594 942 594 2130
rect 942 942 2130 2130
rect 2478 942 3666 2130
rect -594 -594 594 594
rect 942 -594 2130 594
rect 2478 -594 3666 594
<< pdiff >>
rect -340 3372 340 3412
rect -340 2772 -300 3372
rect 300 2772 340 3372
rect -340 2732 340 2772
rect 1196 3372 1876 3412
rect 1196 2772 1236 3372
rect 1836 2772 1876 3372
rect 1196 2732 1876 2772
rect 2732 3372 3412 3412
rect 2732 2772 2772 3372
rect 3372 2772 3412 3372
rect 2732 2732 3412 2772
rect -340 1836 340 1876
rect -340 1236 -300 1836
rect 300 1236 340 1836
rect -340 1196 340 1236
rect 1196 1836 1876 1876
rect 1196 1236 1236 1836
rect 1836 1236 1876 1836
rect 1196 1196 1876 1236
rect 2732 1836 3412 1876
rect 2732 1236 2772 1836
rect 3372 1236 3412 1836
rect 2732 1196 3412 1236
rect -340 300 340 340
rect -340 -300 -300 300
rect 300 -300 340 300
rect -340 -340 340 -300
rect 1196 300 1876 340
rect 1196 -300 1236 300
rect 1836 -300 1876 300
rect 1196 -340 1876 -300
rect 2732 300 3412 340
rect 2732 -300 2772 300
rect 3372 -300 3412 300
rect 2732 -340 3412 -300
<< pdiffc >>
rect -300 2772 300 3372
rect 1236 2772 1836 3372
rect 2772 2772 3372 3372
rect -300 1236 300 1836
rect 1236 1236 1836 1836
rect 2772 1236 3372 1836
rect -300 -300 300 300
rect 1236 -300 1836 300
rect 2772 -300 3372 300
<< psubdiff >>
rect -768 3815 3840 3840
rect -768 3781 -683 3815
rect 683 3781 853 3815
rect 2219 3781 2389 3815
rect 3755 3781 3840 3815
rect -768 3756 3840 3781
rect -768 2388 -684 3756
rect 684 2388 852 3756
rect 2220 2388 2388 3756
rect 3756 2388 3840 3756
rect -768 2363 3840 2388
rect -768 2329 -683 2363
rect 683 2329 853 2363
rect 2219 2329 2389 2363
rect 3755 2329 3840 2363
rect -768 2279 3840 2329
rect -768 2245 -683 2279
rect 683 2245 853 2279
rect 2219 2245 2389 2279
rect 3755 2245 3840 2279
rect -768 2220 3840 2245
rect -768 852 -684 2220
rect 684 852 852 2220
rect 2220 852 2388 2220
rect 3756 852 3840 2220
rect -768 827 3840 852
rect -768 793 -683 827
rect 683 793 853 827
rect 2219 793 2389 827
rect 3755 793 3840 827
rect -768 743 3840 793
rect -768 709 -683 743
rect 683 709 853 743
rect 2219 709 2389 743
rect 3755 709 3840 743
rect -768 684 3840 709
rect -768 -684 -684 684
rect 684 -684 852 684
rect 2220 -684 2388 684
rect 3756 -684 3840 684
rect -768 -709 3840 -684
rect -768 -743 -683 -709
rect 683 -743 853 -709
rect 2219 -743 2389 -709
rect 3755 -743 3840 -709
rect -768 -768 3840 -743
<< nsubdiff >>
rect -514 3561 514 3586
rect -514 3527 -429 3561
rect 429 3527 514 3561
rect -514 3502 514 3527
rect -514 2642 -430 3502
rect 430 2642 514 3502
rect -514 2617 514 2642
rect -514 2583 -429 2617
rect 429 2583 514 2617
rect -514 2558 514 2583
rect 1022 3561 2050 3586
rect 1022 3527 1107 3561
rect 1965 3527 2050 3561
rect 1022 3502 2050 3527
rect 1022 2642 1106 3502
rect 1966 2642 2050 3502
rect 1022 2617 2050 2642
rect 1022 2583 1107 2617
rect 1965 2583 2050 2617
rect 1022 2558 2050 2583
rect 2558 3561 3586 3586
rect 2558 3527 2643 3561
rect 3501 3527 3586 3561
rect 2558 3502 3586 3527
rect 2558 2642 2642 3502
rect 3502 2642 3586 3502
rect 2558 2617 3586 2642
rect 2558 2583 2643 2617
rect 3501 2583 3586 2617
rect 2558 2558 3586 2583
rect -514 2025 514 2050
rect -514 1991 -429 2025
rect 429 1991 514 2025
rect -514 1966 514 1991
rect -514 1106 -430 1966
rect 430 1106 514 1966
rect -514 1081 514 1106
rect -514 1047 -429 1081
rect 429 1047 514 1081
rect -514 1022 514 1047
rect 1022 2025 2050 2050
rect 1022 1991 1107 2025
rect 1965 1991 2050 2025
rect 1022 1966 2050 1991
rect 1022 1106 1106 1966
rect 1966 1106 2050 1966
rect 1022 1081 2050 1106
rect 1022 1047 1107 1081
rect 1965 1047 2050 1081
rect 1022 1022 2050 1047
rect 2558 2025 3586 2050
rect 2558 1991 2643 2025
rect 3501 1991 3586 2025
rect 2558 1966 3586 1991
rect 2558 1106 2642 1966
rect 3502 1106 3586 1966
rect 2558 1081 3586 1106
rect 2558 1047 2643 1081
rect 3501 1047 3586 1081
rect 2558 1022 3586 1047
rect -514 489 514 514
rect -514 455 -429 489
rect 429 455 514 489
rect -514 430 514 455
rect -514 -430 -430 430
rect 430 -430 514 430
rect -514 -455 514 -430
rect -514 -489 -429 -455
rect 429 -489 514 -455
rect -514 -514 514 -489
rect 1022 489 2050 514
rect 1022 455 1107 489
rect 1965 455 2050 489
rect 1022 430 2050 455
rect 1022 -430 1106 430
rect 1966 -430 2050 430
rect 1022 -455 2050 -430
rect 1022 -489 1107 -455
rect 1965 -489 2050 -455
rect 1022 -514 2050 -489
rect 2558 489 3586 514
rect 2558 455 2643 489
rect 3501 455 3586 489
rect 2558 430 3586 455
rect 2558 -430 2642 430
rect 3502 -430 3586 430
rect 2558 -455 3586 -430
rect 2558 -489 2643 -455
rect 3501 -489 3586 -455
rect 2558 -514 3586 -489
<< psubdiffcont >>
rect -683 3781 683 3815
rect 853 3781 2219 3815
rect 2389 3781 3755 3815
rect -683 2329 683 2363
rect 853 2329 2219 2363
rect 2389 2329 3755 2363
rect -683 2245 683 2279
rect 853 2245 2219 2279
rect 2389 2245 3755 2279
rect -683 793 683 827
rect 853 793 2219 827
rect 2389 793 3755 827
rect -683 709 683 743
rect 853 709 2219 743
rect 2389 709 3755 743
rect -683 -743 683 -709
rect 853 -743 2219 -709
rect 2389 -743 3755 -709
<< nsubdiffcont >>
rect -429 3527 429 3561
rect -429 2583 429 2617
rect 1107 3527 1965 3561
rect 1107 2583 1965 2617
rect 2643 3527 3501 3561
rect 2643 2583 3501 2617
rect -429 1991 429 2025
rect -429 1047 429 1081
rect 1107 1991 1965 2025
rect 1107 1047 1965 1081
rect 2643 1991 3501 2025
rect 2643 1047 3501 1081
rect -429 455 429 489
rect -429 -489 429 -455
rect 1107 455 1965 489
rect 1107 -489 1965 -455
rect 2643 455 3501 489
rect 2643 -489 3501 -455
<< locali >>
rect -768 3815 3840 3840
rect -768 3781 -683 3815
rect 683 3781 853 3815
rect 2219 3781 2389 3815
rect 3755 3781 3840 3815
rect -768 3756 3840 3781
rect -768 3172 -684 3756
rect -514 3561 514 3586
rect -514 3527 -429 3561
rect 429 3527 514 3561
rect -514 3502 514 3527
rect -514 3172 -430 3502
rect -768 2972 -430 3172
rect -768 2388 -684 2972
rect -514 2642 -430 2972
rect -324 3372 324 3396
rect -324 2772 -300 3372
rect 300 2772 324 3372
rect -324 2748 324 2772
rect 430 3172 514 3502
rect 684 3172 852 3756
rect 1022 3561 2050 3586
rect 1022 3527 1107 3561
rect 1965 3527 2050 3561
rect 1022 3502 2050 3527
rect 1022 3172 1106 3502
rect 430 2972 1106 3172
rect 430 2642 514 2972
rect -514 2617 514 2642
rect -514 2583 -429 2617
rect 429 2583 514 2617
rect -514 2558 514 2583
rect 684 2388 852 2972
rect 1022 2642 1106 2972
rect 1212 3372 1860 3396
rect 1212 2772 1236 3372
rect 1836 2772 1860 3372
rect 1212 2748 1860 2772
rect 1966 3172 2050 3502
rect 2220 3172 2388 3756
rect 2558 3561 3586 3586
rect 2558 3527 2643 3561
rect 3501 3527 3586 3561
rect 2558 3502 3586 3527
rect 2558 3172 2642 3502
rect 1966 2972 2642 3172
rect 1966 2642 2050 2972
rect 1022 2617 2050 2642
rect 1022 2583 1107 2617
rect 1965 2583 2050 2617
rect 1022 2558 2050 2583
rect 2220 2388 2388 2972
rect 2558 2642 2642 2972
rect 2748 3372 3396 3396
rect 2748 2772 2772 3372
rect 3372 2772 3396 3372
rect 2748 2748 3396 2772
rect 3502 3172 3586 3502
rect 3756 3172 3840 3756
rect 3502 2972 3840 3172
rect 3502 2642 3586 2972
rect 2558 2617 3586 2642
rect 2558 2583 2643 2617
rect 3501 2583 3586 2617
rect 2558 2558 3586 2583
rect 3756 2388 3840 2972
rect -768 2363 3840 2388
rect -768 2329 -683 2363
rect 683 2329 853 2363
rect 2219 2329 2389 2363
rect 3755 2329 3840 2363
rect -768 2279 3840 2329
rect -768 2245 -683 2279
rect 683 2245 853 2279
rect 2219 2245 2389 2279
rect 3755 2245 3840 2279
rect -768 2220 3840 2245
rect -768 1636 -684 2220
rect -514 2025 514 2050
rect -514 1991 -429 2025
rect 429 1991 514 2025
rect -514 1966 514 1991
rect -514 1636 -430 1966
rect -768 1436 -430 1636
rect -768 852 -684 1436
rect -514 1106 -430 1436
rect -324 1836 324 1860
rect -324 1236 -300 1836
rect 300 1236 324 1836
rect -324 1212 324 1236
rect 430 1636 514 1966
rect 684 1636 852 2220
rect 1022 2025 2050 2050
rect 1022 1991 1107 2025
rect 1965 1991 2050 2025
rect 1022 1966 2050 1991
rect 1022 1636 1106 1966
rect 430 1436 1106 1636
rect 430 1106 514 1436
rect -514 1081 514 1106
rect -514 1047 -429 1081
rect 429 1047 514 1081
rect -514 1022 514 1047
rect 684 852 852 1436
rect 1022 1106 1106 1436
rect 1212 1836 1860 1860
rect 1212 1236 1236 1836
rect 1836 1236 1860 1836
rect 1212 1212 1860 1236
rect 1966 1636 2050 1966
rect 2220 1636 2388 2220
rect 2558 2025 3586 2050
rect 2558 1991 2643 2025
rect 3501 1991 3586 2025
rect 2558 1966 3586 1991
rect 2558 1636 2642 1966
rect 1966 1436 2642 1636
rect 1966 1106 2050 1436
rect 1022 1081 2050 1106
rect 1022 1047 1107 1081
rect 1965 1047 2050 1081
rect 1022 1022 2050 1047
rect 2220 852 2388 1436
rect 2558 1106 2642 1436
rect 2748 1836 3396 1860
rect 2748 1236 2772 1836
rect 3372 1236 3396 1836
rect 2748 1212 3396 1236
rect 3502 1636 3586 1966
rect 3756 1636 3840 2220
rect 3502 1436 3840 1636
rect 3502 1106 3586 1436
rect 2558 1081 3586 1106
rect 2558 1047 2643 1081
rect 3501 1047 3586 1081
rect 2558 1022 3586 1047
rect 3756 852 3840 1436
rect -768 827 3840 852
rect -768 793 -683 827
rect 683 793 853 827
rect 2219 793 2389 827
rect 3755 793 3840 827
rect -768 743 3840 793
rect -768 709 -683 743
rect 683 709 853 743
rect 2219 709 2389 743
rect 3755 709 3840 743
rect -768 684 3840 709
rect -768 100 -684 684
rect -514 489 514 514
rect -514 455 -429 489
rect 429 455 514 489
rect -514 430 514 455
rect -514 100 -430 430
rect -768 -100 -430 100
rect -768 -684 -684 -100
rect -514 -430 -430 -100
rect -324 300 324 324
rect -324 -300 -300 300
rect 300 -300 324 300
rect -324 -324 324 -300
rect 430 100 514 430
rect 684 100 852 684
rect 1022 489 2050 514
rect 1022 455 1107 489
rect 1965 455 2050 489
rect 1022 430 2050 455
rect 1022 100 1106 430
rect 430 -100 1106 100
rect 430 -430 514 -100
rect -514 -455 514 -430
rect -514 -489 -429 -455
rect 429 -489 514 -455
rect -514 -514 514 -489
rect 684 -684 852 -100
rect 1022 -430 1106 -100
rect 1212 300 1860 324
rect 1212 -300 1236 300
rect 1836 -300 1860 300
rect 1212 -324 1860 -300
rect 1966 100 2050 430
rect 2220 100 2388 684
rect 2558 489 3586 514
rect 2558 455 2643 489
rect 3501 455 3586 489
rect 2558 430 3586 455
rect 2558 100 2642 430
rect 1966 -100 2642 100
rect 1966 -430 2050 -100
rect 1022 -455 2050 -430
rect 1022 -489 1107 -455
rect 1965 -489 2050 -455
rect 1022 -514 2050 -489
rect 2220 -684 2388 -100
rect 2558 -430 2642 -100
rect 2748 300 3396 324
rect 2748 -300 2772 300
rect 3372 -300 3396 300
rect 2748 -324 3396 -300
rect 3502 100 3586 430
rect 3756 100 3840 684
rect 3502 -100 3840 100
rect 3502 -430 3586 -100
rect 2558 -455 3586 -430
rect 2558 -489 2643 -455
rect 3501 -489 3586 -455
rect 2558 -514 3586 -489
rect 3756 -684 3840 -100
rect -768 -704 3840 -684
rect -768 -748 -688 -704
rect 3760 -748 3840 -704
rect -768 -768 3840 -748
<< viali >>
rect -240 2832 240 3312
rect 1296 2832 1776 3312
rect 2832 2832 3312 3312
rect -240 1296 240 1776
rect 1296 1296 1776 1776
rect 2832 1296 3312 1776
rect -240 -240 240 240
rect 1296 -240 1776 240
rect 2832 -240 3312 240
rect -688 -709 3760 -704
rect -688 -743 -683 -709
rect -683 -743 683 -709
rect 683 -743 853 -709
rect 853 -743 2219 -709
rect 2219 -743 2389 -709
rect 2389 -743 3755 -709
rect 3755 -743 3760 -709
rect -688 -748 3760 -743
<< metal1 >>
rect -280 3312 280 3352
rect -280 2832 -240 3312
rect 240 2832 280 3312
rect -280 2792 280 2832
rect 1256 3312 1816 3352
rect 1256 2832 1296 3312
rect 1776 2832 1816 3312
rect 1256 2792 1816 2832
rect 2792 3312 3352 3352
rect 2792 2832 2832 3312
rect 3312 2832 3352 3312
rect 2792 2792 3352 2832
rect -280 1776 280 1816
rect -280 1296 -240 1776
rect 240 1296 280 1776
rect -280 1256 280 1296
rect 1256 1776 1816 1816
rect 1256 1296 1296 1776
rect 1776 1296 1816 1776
rect 1256 1256 1816 1296
rect 2792 1776 3352 1816
rect 2792 1296 2832 1776
rect 3312 1296 3352 1776
rect 2792 1256 3352 1296
rect -280 240 280 280
rect -280 -240 -240 240
rect 240 -240 280 240
rect -280 -280 280 -240
rect 1256 240 1816 280
rect 1256 -240 1296 240
rect 1776 -240 1816 240
rect 1256 -280 1816 -240
rect 2792 240 3352 280
rect 2792 -240 2832 240
rect 3312 -240 3352 240
rect 2792 -280 3352 -240
rect -708 -704 3780 -684
rect -708 -748 -688 -704
rect 3760 -748 3780 -704
rect -708 -768 3780 -748
<< via1 >>
rect -80 2992 80 3152
rect 1456 2992 1616 3152
rect 2992 2992 3152 3152
rect -80 1456 80 1616
rect 1456 1456 1616 1616
rect 2992 1456 3152 1616
rect -80 -80 80 80
rect 1456 -80 1616 80
rect 2992 -80 3152 80
<< metal2 >>
rect -280 3152 3352 3172
rect -280 2992 -80 3152
rect 80 2992 1456 3152
rect 1616 2992 2992 3152
rect 3152 2992 3352 3152
rect -280 2972 3352 2992
rect -100 1616 100 2972
rect -100 1456 -80 1616
rect 80 1456 100 1616
rect -100 100 100 1456
rect 1434 1616 1638 1638
rect 1434 1456 1456 1616
rect 1616 1456 1638 1616
rect 1434 1434 1638 1456
rect 2972 1616 3172 2972
rect 2972 1456 2992 1616
rect 3152 1456 3172 1616
rect 2972 100 3172 1456
rect -280 80 3352 100
rect -280 -80 -80 80
rect 80 -80 1456 80
rect 1616 -80 2992 80
rect 3152 -80 3352 80
rect -280 -100 3352 -80
<< via2 >>
rect 1456 1456 1616 1616
<< metal3 >>
rect 1436 1638 1636 4608
rect 1434 1616 1638 1638
rect 1434 1456 1456 1616
rect 1616 1456 1638 1616
rect 1434 1434 1638 1456
<< labels >>
rlabel metal3 1436 4408 1636 4608 0 ea
port 7 nsew default bidirectional
rlabel metal2 -100 1436 100 1636 0 eb2
port 8 nsew default bidirectional
rlabel metal1 -708 -768 3780 -684 0 vss
port 9 nsew default bidirectional
<< end >>

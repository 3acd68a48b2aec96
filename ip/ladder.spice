* Threshold ladder

.subckt ladder vout vref vss sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7

* Both strings are 180 equal units of 223 ohm (40.1 kOhm, 24.9 uA at 1.0 V). Comparator i
* trips at vout = vref * nb / na, where na units lie below its sp tap and nb below its sn tap.

* The taps are mirrored: the comparator for -t uses the two heights of the one for +t, swapped
* between the strings. Both strings then take the same kickback at the same heights, and each
* comparator sees equal disturbances at its two inputs. The price is a threshold error that
* grows as t squared (under 0.3 mV for the inner four, 2.4 and 3.9 mV for the 32 and 64 mV pairs).

* Vout string
XRo1 o1 vss vss rppd w=1u l=0.595u
XRo2 o2 o1 vss rppd w=1u l=0.595u
XRo3 o3 o2 vss rppd w=1u l=0.595u
XRo4 o4 o3 vss rppd w=1u l=0.595u
XRo5 o5 o4 vss rppd w=1u l=0.595u
XRo6 o6 o5 vss rppd w=1u l=0.595u
XRo7 o7 o6 vss rppd w=1u l=0.595u
XRo8 o8 o7 vss rppd w=1u l=0.595u
XRo9 o9 o8 vss rppd w=1u l=0.595u
XRo10 o10 o9 vss rppd w=1u l=0.595u
XRo11 o11 o10 vss rppd w=1u l=0.595u
XRo12 o12 o11 vss rppd w=1u l=0.595u
XRo13 o13 o12 vss rppd w=1u l=0.595u
XRo14 o14 o13 vss rppd w=1u l=0.595u
XRo15 o15 o14 vss rppd w=1u l=0.595u
XRo16 o16 o15 vss rppd w=1u l=0.595u
XRo17 o17 o16 vss rppd w=1u l=0.595u
XRo18 o18 o17 vss rppd w=1u l=0.595u
XRo19 o19 o18 vss rppd w=1u l=0.595u
XRo20 o20 o19 vss rppd w=1u l=0.595u
XRo21 o21 o20 vss rppd w=1u l=0.595u
XRo22 o22 o21 vss rppd w=1u l=0.595u
XRo23 o23 o22 vss rppd w=1u l=0.595u
XRo24 o24 o23 vss rppd w=1u l=0.595u
XRo25 o25 o24 vss rppd w=1u l=0.595u
XRo26 o26 o25 vss rppd w=1u l=0.595u
XRo27 o27 o26 vss rppd w=1u l=0.595u
XRo28 o28 o27 vss rppd w=1u l=0.595u
XRo29 o29 o28 vss rppd w=1u l=0.595u
XRo30 o30 o29 vss rppd w=1u l=0.595u
XRo31 o31 o30 vss rppd w=1u l=0.595u
XRo32 o32 o31 vss rppd w=1u l=0.595u
XRo33 o33 o32 vss rppd w=1u l=0.595u
XRo34 o34 o33 vss rppd w=1u l=0.595u
XRo35 o35 o34 vss rppd w=1u l=0.595u
XRo36 o36 o35 vss rppd w=1u l=0.595u
XRo37 o37 o36 vss rppd w=1u l=0.595u
XRo38 o38 o37 vss rppd w=1u l=0.595u
XRo39 o39 o38 vss rppd w=1u l=0.595u
XRo40 o40 o39 vss rppd w=1u l=0.595u
XRo41 o41 o40 vss rppd w=1u l=0.595u
XRo42 o42 o41 vss rppd w=1u l=0.595u
XRo43 o43 o42 vss rppd w=1u l=0.595u
XRo44 o44 o43 vss rppd w=1u l=0.595u
XRo45 o45 o44 vss rppd w=1u l=0.595u
XRo46 o46 o45 vss rppd w=1u l=0.595u
XRo47 o47 o46 vss rppd w=1u l=0.595u
XRo48 o48 o47 vss rppd w=1u l=0.595u
XRo49 o49 o48 vss rppd w=1u l=0.595u
XRo50 o50 o49 vss rppd w=1u l=0.595u
XRo51 o51 o50 vss rppd w=1u l=0.595u
XRo52 o52 o51 vss rppd w=1u l=0.595u
XRo53 o53 o52 vss rppd w=1u l=0.595u
XRo54 o54 o53 vss rppd w=1u l=0.595u
XRo55 o55 o54 vss rppd w=1u l=0.595u
XRo56 o56 o55 vss rppd w=1u l=0.595u
XRo57 o57 o56 vss rppd w=1u l=0.595u
XRo58 o58 o57 vss rppd w=1u l=0.595u
XRo59 o59 o58 vss rppd w=1u l=0.595u
XRo60 o60 o59 vss rppd w=1u l=0.595u
XRo61 o61 o60 vss rppd w=1u l=0.595u
XRo62 o62 o61 vss rppd w=1u l=0.595u
XRo63 o63 o62 vss rppd w=1u l=0.595u
XRo64 o64 o63 vss rppd w=1u l=0.595u
XRo65 o65 o64 vss rppd w=1u l=0.595u
XRo66 o66 o65 vss rppd w=1u l=0.595u
XRo67 o67 o66 vss rppd w=1u l=0.595u
XRo68 o68 o67 vss rppd w=1u l=0.595u
XRo69 o69 o68 vss rppd w=1u l=0.595u
XRo70 o70 o69 vss rppd w=1u l=0.595u
XRo71 o71 o70 vss rppd w=1u l=0.595u
XRo72 o72 o71 vss rppd w=1u l=0.595u
XRo73 o73 o72 vss rppd w=1u l=0.595u
XRo74 o74 o73 vss rppd w=1u l=0.595u
XRo75 o75 o74 vss rppd w=1u l=0.595u
XRo76 o76 o75 vss rppd w=1u l=0.595u
XRo77 o77 o76 vss rppd w=1u l=0.595u
XRo78 o78 o77 vss rppd w=1u l=0.595u
XRo79 o79 o78 vss rppd w=1u l=0.595u
XRo80 o80 o79 vss rppd w=1u l=0.595u
XRo81 o81 o80 vss rppd w=1u l=0.595u
XRo82 o82 o81 vss rppd w=1u l=0.595u
XRo83 o83 o82 vss rppd w=1u l=0.595u
XRo84 o84 o83 vss rppd w=1u l=0.595u
XRo85 o85 o84 vss rppd w=1u l=0.595u
XRo86 o86 o85 vss rppd w=1u l=0.595u
XRo87 o87 o86 vss rppd w=1u l=0.595u
XRo88 o88 o87 vss rppd w=1u l=0.595u
XRo89 o89 o88 vss rppd w=1u l=0.595u
XRo90 o90 o89 vss rppd w=1u l=0.595u
XRo91 o91 o90 vss rppd w=1u l=0.595u
XRo92 o92 o91 vss rppd w=1u l=0.595u
XRo93 o93 o92 vss rppd w=1u l=0.595u
XRo94 o94 o93 vss rppd w=1u l=0.595u
XRo95 o95 o94 vss rppd w=1u l=0.595u
XRo96 o96 o95 vss rppd w=1u l=0.595u
XRo97 o97 o96 vss rppd w=1u l=0.595u
XRo98 o98 o97 vss rppd w=1u l=0.595u
XRo99 o99 o98 vss rppd w=1u l=0.595u
XRo100 o100 o99 vss rppd w=1u l=0.595u
XRo101 o101 o100 vss rppd w=1u l=0.595u
XRo102 o102 o101 vss rppd w=1u l=0.595u
XRo103 o103 o102 vss rppd w=1u l=0.595u
XRo104 o104 o103 vss rppd w=1u l=0.595u
XRo105 o105 o104 vss rppd w=1u l=0.595u
XRo106 o106 o105 vss rppd w=1u l=0.595u
XRo107 o107 o106 vss rppd w=1u l=0.595u
XRo108 o108 o107 vss rppd w=1u l=0.595u
XRo109 o109 o108 vss rppd w=1u l=0.595u
XRo110 o110 o109 vss rppd w=1u l=0.595u
XRo111 o111 o110 vss rppd w=1u l=0.595u
XRo112 o112 o111 vss rppd w=1u l=0.595u
XRo113 o113 o112 vss rppd w=1u l=0.595u
XRo114 o114 o113 vss rppd w=1u l=0.595u
XRo115 o115 o114 vss rppd w=1u l=0.595u
XRo116 o116 o115 vss rppd w=1u l=0.595u
XRo117 o117 o116 vss rppd w=1u l=0.595u
XRo118 o118 o117 vss rppd w=1u l=0.595u
XRo119 o119 o118 vss rppd w=1u l=0.595u
XRo120 o120 o119 vss rppd w=1u l=0.595u
XRo121 o121 o120 vss rppd w=1u l=0.595u
XRo122 o122 o121 vss rppd w=1u l=0.595u
XRo123 o123 o122 vss rppd w=1u l=0.595u
XRo124 o124 o123 vss rppd w=1u l=0.595u
XRo125 o125 o124 vss rppd w=1u l=0.595u
XRo126 o126 o125 vss rppd w=1u l=0.595u
XRo127 o127 o126 vss rppd w=1u l=0.595u
XRo128 o128 o127 vss rppd w=1u l=0.595u
XRo129 o129 o128 vss rppd w=1u l=0.595u
XRo130 o130 o129 vss rppd w=1u l=0.595u
XRo131 o131 o130 vss rppd w=1u l=0.595u
XRo132 o132 o131 vss rppd w=1u l=0.595u
XRo133 o133 o132 vss rppd w=1u l=0.595u
XRo134 o134 o133 vss rppd w=1u l=0.595u
XRo135 o135 o134 vss rppd w=1u l=0.595u
XRo136 o136 o135 vss rppd w=1u l=0.595u
XRo137 o137 o136 vss rppd w=1u l=0.595u
XRo138 o138 o137 vss rppd w=1u l=0.595u
XRo139 o139 o138 vss rppd w=1u l=0.595u
XRo140 o140 o139 vss rppd w=1u l=0.595u
XRo141 o141 o140 vss rppd w=1u l=0.595u
XRo142 o142 o141 vss rppd w=1u l=0.595u
XRo143 o143 o142 vss rppd w=1u l=0.595u
XRo144 o144 o143 vss rppd w=1u l=0.595u
XRo145 o145 o144 vss rppd w=1u l=0.595u
XRo146 o146 o145 vss rppd w=1u l=0.595u
XRo147 o147 o146 vss rppd w=1u l=0.595u
XRo148 o148 o147 vss rppd w=1u l=0.595u
XRo149 o149 o148 vss rppd w=1u l=0.595u
XRo150 o150 o149 vss rppd w=1u l=0.595u
XRo151 o151 o150 vss rppd w=1u l=0.595u
XRo152 o152 o151 vss rppd w=1u l=0.595u
XRo153 o153 o152 vss rppd w=1u l=0.595u
XRo154 sp4 o153 vss rppd w=1u l=0.595u
XRo155 sp3 sp4 vss rppd w=1u l=0.595u
XRo156 o156 sp3 vss rppd w=1u l=0.595u
XRo157 sp6 o156 vss rppd w=1u l=0.595u
XRo158 o158 sp6 vss rppd w=1u l=0.595u
XRo159 sp7 o158 vss rppd w=1u l=0.595u
XRo160 o160 sp7 vss rppd w=1u l=0.595u
XRo161 o161 o160 vss rppd w=1u l=0.595u
XRo162 o162 o161 vss rppd w=1u l=0.595u
XRo163 o163 o162 vss rppd w=1u l=0.595u
XRo164 o164 o163 vss rppd w=1u l=0.595u
XRo165 o165 o164 vss rppd w=1u l=0.595u
XRo166 sp5 o165 vss rppd w=1u l=0.595u
XRo167 o167 sp5 vss rppd w=1u l=0.595u
XRo168 o168 o167 vss rppd w=1u l=0.595u
XRo169 o169 o168 vss rppd w=1u l=0.595u
XRo170 o170 o169 vss rppd w=1u l=0.595u
XRo171 o171 o170 vss rppd w=1u l=0.595u
XRo172 o172 o171 vss rppd w=1u l=0.595u
XRo173 o173 o172 vss rppd w=1u l=0.595u
XRo174 o174 o173 vss rppd w=1u l=0.595u
XRo175 o175 o174 vss rppd w=1u l=0.595u
XRo176 o176 o175 vss rppd w=1u l=0.595u
XRo177 o177 o176 vss rppd w=1u l=0.595u
XRo178 o178 o177 vss rppd w=1u l=0.595u
XRo179 o179 o178 vss rppd w=1u l=0.595u
XRo180 vout o179 vss rppd w=1u l=0.595u

* Vref string
XRr1 r1 vss vss rppd w=1u l=0.595u
XRr2 r2 r1 vss rppd w=1u l=0.595u
XRr3 r3 r2 vss rppd w=1u l=0.595u
XRr4 r4 r3 vss rppd w=1u l=0.595u
XRr5 r5 r4 vss rppd w=1u l=0.595u
XRr6 r6 r5 vss rppd w=1u l=0.595u
XRr7 r7 r6 vss rppd w=1u l=0.595u
XRr8 r8 r7 vss rppd w=1u l=0.595u
XRr9 r9 r8 vss rppd w=1u l=0.595u
XRr10 r10 r9 vss rppd w=1u l=0.595u
XRr11 r11 r10 vss rppd w=1u l=0.595u
XRr12 r12 r11 vss rppd w=1u l=0.595u
XRr13 r13 r12 vss rppd w=1u l=0.595u
XRr14 r14 r13 vss rppd w=1u l=0.595u
XRr15 r15 r14 vss rppd w=1u l=0.595u
XRr16 r16 r15 vss rppd w=1u l=0.595u
XRr17 r17 r16 vss rppd w=1u l=0.595u
XRr18 r18 r17 vss rppd w=1u l=0.595u
XRr19 r19 r18 vss rppd w=1u l=0.595u
XRr20 r20 r19 vss rppd w=1u l=0.595u
XRr21 r21 r20 vss rppd w=1u l=0.595u
XRr22 r22 r21 vss rppd w=1u l=0.595u
XRr23 r23 r22 vss rppd w=1u l=0.595u
XRr24 r24 r23 vss rppd w=1u l=0.595u
XRr25 r25 r24 vss rppd w=1u l=0.595u
XRr26 r26 r25 vss rppd w=1u l=0.595u
XRr27 r27 r26 vss rppd w=1u l=0.595u
XRr28 r28 r27 vss rppd w=1u l=0.595u
XRr29 r29 r28 vss rppd w=1u l=0.595u
XRr30 r30 r29 vss rppd w=1u l=0.595u
XRr31 r31 r30 vss rppd w=1u l=0.595u
XRr32 r32 r31 vss rppd w=1u l=0.595u
XRr33 r33 r32 vss rppd w=1u l=0.595u
XRr34 r34 r33 vss rppd w=1u l=0.595u
XRr35 r35 r34 vss rppd w=1u l=0.595u
XRr36 r36 r35 vss rppd w=1u l=0.595u
XRr37 r37 r36 vss rppd w=1u l=0.595u
XRr38 r38 r37 vss rppd w=1u l=0.595u
XRr39 r39 r38 vss rppd w=1u l=0.595u
XRr40 r40 r39 vss rppd w=1u l=0.595u
XRr41 r41 r40 vss rppd w=1u l=0.595u
XRr42 r42 r41 vss rppd w=1u l=0.595u
XRr43 r43 r42 vss rppd w=1u l=0.595u
XRr44 r44 r43 vss rppd w=1u l=0.595u
XRr45 r45 r44 vss rppd w=1u l=0.595u
XRr46 r46 r45 vss rppd w=1u l=0.595u
XRr47 r47 r46 vss rppd w=1u l=0.595u
XRr48 r48 r47 vss rppd w=1u l=0.595u
XRr49 r49 r48 vss rppd w=1u l=0.595u
XRr50 r50 r49 vss rppd w=1u l=0.595u
XRr51 r51 r50 vss rppd w=1u l=0.595u
XRr52 r52 r51 vss rppd w=1u l=0.595u
XRr53 r53 r52 vss rppd w=1u l=0.595u
XRr54 r54 r53 vss rppd w=1u l=0.595u
XRr55 r55 r54 vss rppd w=1u l=0.595u
XRr56 r56 r55 vss rppd w=1u l=0.595u
XRr57 r57 r56 vss rppd w=1u l=0.595u
XRr58 r58 r57 vss rppd w=1u l=0.595u
XRr59 r59 r58 vss rppd w=1u l=0.595u
XRr60 r60 r59 vss rppd w=1u l=0.595u
XRr61 r61 r60 vss rppd w=1u l=0.595u
XRr62 r62 r61 vss rppd w=1u l=0.595u
XRr63 r63 r62 vss rppd w=1u l=0.595u
XRr64 r64 r63 vss rppd w=1u l=0.595u
XRr65 r65 r64 vss rppd w=1u l=0.595u
XRr66 r66 r65 vss rppd w=1u l=0.595u
XRr67 r67 r66 vss rppd w=1u l=0.595u
XRr68 r68 r67 vss rppd w=1u l=0.595u
XRr69 r69 r68 vss rppd w=1u l=0.595u
XRr70 r70 r69 vss rppd w=1u l=0.595u
XRr71 r71 r70 vss rppd w=1u l=0.595u
XRr72 r72 r71 vss rppd w=1u l=0.595u
XRr73 r73 r72 vss rppd w=1u l=0.595u
XRr74 r74 r73 vss rppd w=1u l=0.595u
XRr75 r75 r74 vss rppd w=1u l=0.595u
XRr76 r76 r75 vss rppd w=1u l=0.595u
XRr77 r77 r76 vss rppd w=1u l=0.595u
XRr78 r78 r77 vss rppd w=1u l=0.595u
XRr79 r79 r78 vss rppd w=1u l=0.595u
XRr80 r80 r79 vss rppd w=1u l=0.595u
XRr81 r81 r80 vss rppd w=1u l=0.595u
XRr82 r82 r81 vss rppd w=1u l=0.595u
XRr83 r83 r82 vss rppd w=1u l=0.595u
XRr84 r84 r83 vss rppd w=1u l=0.595u
XRr85 r85 r84 vss rppd w=1u l=0.595u
XRr86 r86 r85 vss rppd w=1u l=0.595u
XRr87 r87 r86 vss rppd w=1u l=0.595u
XRr88 r88 r87 vss rppd w=1u l=0.595u
XRr89 r89 r88 vss rppd w=1u l=0.595u
XRr90 r90 r89 vss rppd w=1u l=0.595u
XRr91 r91 r90 vss rppd w=1u l=0.595u
XRr92 r92 r91 vss rppd w=1u l=0.595u
XRr93 r93 r92 vss rppd w=1u l=0.595u
XRr94 r94 r93 vss rppd w=1u l=0.595u
XRr95 r95 r94 vss rppd w=1u l=0.595u
XRr96 r96 r95 vss rppd w=1u l=0.595u
XRr97 r97 r96 vss rppd w=1u l=0.595u
XRr98 r98 r97 vss rppd w=1u l=0.595u
XRr99 r99 r98 vss rppd w=1u l=0.595u
XRr100 r100 r99 vss rppd w=1u l=0.595u
XRr101 r101 r100 vss rppd w=1u l=0.595u
XRr102 r102 r101 vss rppd w=1u l=0.595u
XRr103 r103 r102 vss rppd w=1u l=0.595u
XRr104 r104 r103 vss rppd w=1u l=0.595u
XRr105 r105 r104 vss rppd w=1u l=0.595u
XRr106 r106 r105 vss rppd w=1u l=0.595u
XRr107 r107 r106 vss rppd w=1u l=0.595u
XRr108 r108 r107 vss rppd w=1u l=0.595u
XRr109 r109 r108 vss rppd w=1u l=0.595u
XRr110 r110 r109 vss rppd w=1u l=0.595u
XRr111 r111 r110 vss rppd w=1u l=0.595u
XRr112 r112 r111 vss rppd w=1u l=0.595u
XRr113 r113 r112 vss rppd w=1u l=0.595u
XRr114 r114 r113 vss rppd w=1u l=0.595u
XRr115 r115 r114 vss rppd w=1u l=0.595u
XRr116 r116 r115 vss rppd w=1u l=0.595u
XRr117 r117 r116 vss rppd w=1u l=0.595u
XRr118 r118 r117 vss rppd w=1u l=0.595u
XRr119 r119 r118 vss rppd w=1u l=0.595u
XRr120 r120 r119 vss rppd w=1u l=0.595u
XRr121 r121 r120 vss rppd w=1u l=0.595u
XRr122 r122 r121 vss rppd w=1u l=0.595u
XRr123 r123 r122 vss rppd w=1u l=0.595u
XRr124 r124 r123 vss rppd w=1u l=0.595u
XRr125 r125 r124 vss rppd w=1u l=0.595u
XRr126 r126 r125 vss rppd w=1u l=0.595u
XRr127 r127 r126 vss rppd w=1u l=0.595u
XRr128 r128 r127 vss rppd w=1u l=0.595u
XRr129 r129 r128 vss rppd w=1u l=0.595u
XRr130 r130 r129 vss rppd w=1u l=0.595u
XRr131 r131 r130 vss rppd w=1u l=0.595u
XRr132 r132 r131 vss rppd w=1u l=0.595u
XRr133 r133 r132 vss rppd w=1u l=0.595u
XRr134 r134 r133 vss rppd w=1u l=0.595u
XRr135 r135 r134 vss rppd w=1u l=0.595u
XRr136 r136 r135 vss rppd w=1u l=0.595u
XRr137 r137 r136 vss rppd w=1u l=0.595u
XRr138 r138 r137 vss rppd w=1u l=0.595u
XRr139 r139 r138 vss rppd w=1u l=0.595u
XRr140 r140 r139 vss rppd w=1u l=0.595u
XRr141 r141 r140 vss rppd w=1u l=0.595u
XRr142 r142 r141 vss rppd w=1u l=0.595u
XRr143 r143 r142 vss rppd w=1u l=0.595u
XRr144 r144 r143 vss rppd w=1u l=0.595u
XRr145 r145 r144 vss rppd w=1u l=0.595u
XRr146 r146 r145 vss rppd w=1u l=0.595u
XRr147 r147 r146 vss rppd w=1u l=0.595u
XRr148 r148 r147 vss rppd w=1u l=0.595u
XRr149 r149 r148 vss rppd w=1u l=0.595u
XRr150 r150 r149 vss rppd w=1u l=0.595u
XRr151 r151 r150 vss rppd w=1u l=0.595u
XRr152 r152 r151 vss rppd w=1u l=0.595u
XRr153 r153 r152 vss rppd w=1u l=0.595u
XRr154 sn3 r153 vss rppd w=1u l=0.595u
XRr155 sn4 sn3 vss rppd w=1u l=0.595u
XRr156 r156 sn4 vss rppd w=1u l=0.595u
XRr157 sn1 r156 vss rppd w=1u l=0.595u
XRr158 r158 sn1 vss rppd w=1u l=0.595u
XRr159 sn0 r158 vss rppd w=1u l=0.595u
XRr160 r160 sn0 vss rppd w=1u l=0.595u
XRr161 r161 r160 vss rppd w=1u l=0.595u
XRr162 r162 r161 vss rppd w=1u l=0.595u
XRr163 r163 r162 vss rppd w=1u l=0.595u
XRr164 r164 r163 vss rppd w=1u l=0.595u
XRr165 r165 r164 vss rppd w=1u l=0.595u
XRr166 sn2 r165 vss rppd w=1u l=0.595u
XRr167 r167 sn2 vss rppd w=1u l=0.595u
XRr168 r168 r167 vss rppd w=1u l=0.595u
XRr169 r169 r168 vss rppd w=1u l=0.595u
XRr170 r170 r169 vss rppd w=1u l=0.595u
XRr171 r171 r170 vss rppd w=1u l=0.595u
XRr172 r172 r171 vss rppd w=1u l=0.595u
XRr173 r173 r172 vss rppd w=1u l=0.595u
XRr174 r174 r173 vss rppd w=1u l=0.595u
XRr175 r175 r174 vss rppd w=1u l=0.595u
XRr176 r176 r175 vss rppd w=1u l=0.595u
XRr177 r177 r176 vss rppd w=1u l=0.595u
XRr178 r178 r177 vss rppd w=1u l=0.595u
XRr179 r179 r178 vss rppd w=1u l=0.595u
XRr180 vref r179 vss rppd w=1u l=0.595u

* Series units
* The higher tap of a pair has less Thevenin resistance, so whole units in series on that
* side even the pair to within 4 %.

* comparator 0: 159/171 units, -63.16 mV at vref 0.9 V, 4.14 and 4.14 kOhm
XSsp0_1 o171 sp0_1 vss rppd w=1u l=0.595u
XSsp0_2 sp0_1 sp0_2 vss rppd w=1u l=0.595u
XSsp0_3 sp0_2 sp0_3 vss rppd w=1u l=0.595u
XSsp0_4 sp0_3 sp0_4 vss rppd w=1u l=0.595u
XSsp0_5 sp0_4 sp0_5 vss rppd w=1u l=0.595u
XSsp0_6 sp0_5 sp0_6 vss rppd w=1u l=0.595u
XSsp0_7 sp0_6 sp0_7 vss rppd w=1u l=0.595u
XSsp0_8 sp0_7 sp0_8 vss rppd w=1u l=0.595u
XSsp0_9 sp0_8 sp0_9 vss rppd w=1u l=0.595u
XSsp0_10 sp0_9 sp0 vss rppd w=1u l=0.595u

* comparator 1: 157/163 units, -33.13 mV at vref 0.9 V, 4.55 and 4.47 kOhm
XSsp1_1 o163 sp1_1 vss rppd w=1u l=0.595u
XSsp1_2 sp1_1 sp1_2 vss rppd w=1u l=0.595u
XSsp1_3 sp1_2 sp1_3 vss rppd w=1u l=0.595u
XSsp1_4 sp1_3 sp1_4 vss rppd w=1u l=0.595u
XSsp1_5 sp1_4 sp1 vss rppd w=1u l=0.595u

* comparator 2: 166/169 units, -15.98 mV at vref 0.9 V, 2.97 and 2.88 kOhm
XSsp2_1 o169 sp2_1 vss rppd w=1u l=0.595u
XSsp2_2 sp2_1 sp2_2 vss rppd w=1u l=0.595u
XSsp2_3 sp2_2 sp2 vss rppd w=1u l=0.595u

* comparator 3: 154/155 units, -5.81 mV at vref 0.9 V, 4.80 and 4.96 kOhm

* comparator 4: 155/154 units, +5.84 mV at vref 0.9 V, 4.96 and 4.80 kOhm

* comparator 5: 169/166 units, +16.27 mV at vref 0.9 V, 2.88 and 2.97 kOhm
XSsn5_1 r169 sn5_1 vss rppd w=1u l=0.595u
XSsn5_2 sn5_1 sn5_2 vss rppd w=1u l=0.595u
XSsn5_3 sn5_2 sn5 vss rppd w=1u l=0.595u

* comparator 6: 163/157 units, +34.39 mV at vref 0.9 V, 4.47 and 4.55 kOhm
XSsn6_1 r163 sn6_1 vss rppd w=1u l=0.595u
XSsn6_2 sn6_1 sn6_2 vss rppd w=1u l=0.595u
XSsn6_3 sn6_2 sn6_3 vss rppd w=1u l=0.595u
XSsn6_4 sn6_3 sn6_4 vss rppd w=1u l=0.595u
XSsn6_5 sn6_4 sn6 vss rppd w=1u l=0.595u

* comparator 7: 171/159 units, +67.92 mV at vref 0.9 V, 4.14 and 4.14 kOhm
XSsn7_1 r171 sn7_1 vss rppd w=1u l=0.595u
XSsn7_2 sn7_1 sn7_2 vss rppd w=1u l=0.595u
XSsn7_3 sn7_2 sn7_3 vss rppd w=1u l=0.595u
XSsn7_4 sn7_3 sn7_4 vss rppd w=1u l=0.595u
XSsn7_5 sn7_4 sn7_5 vss rppd w=1u l=0.595u
XSsn7_6 sn7_5 sn7_6 vss rppd w=1u l=0.595u
XSsn7_7 sn7_6 sn7_7 vss rppd w=1u l=0.595u
XSsn7_8 sn7_7 sn7_8 vss rppd w=1u l=0.595u
XSsn7_9 sn7_8 sn7_9 vss rppd w=1u l=0.595u
XSsn7_10 sn7_9 sn7 vss rppd w=1u l=0.595u

* Kickback capacitors
* About 150 fF on every input holds the tap while the input pair draws its channel charge at
* the clock edge. Without them a tap dips by some 300 mV and the thresholds move by tens of mV.
XCp0 sp0 vss cap_cmim w=10u l=10u
XCn0 sn0 vss cap_cmim w=10u l=10u
XCp1 sp1 vss cap_cmim w=10u l=10u
XCn1 sn1 vss cap_cmim w=10u l=10u
XCp2 sp2 vss cap_cmim w=10u l=10u
XCn2 sn2 vss cap_cmim w=10u l=10u
XCp3 sp3 vss cap_cmim w=10u l=10u
XCn3 sn3 vss cap_cmim w=10u l=10u
XCp4 sp4 vss cap_cmim w=10u l=10u
XCn4 sn4 vss cap_cmim w=10u l=10u
XCp5 sp5 vss cap_cmim w=10u l=10u
XCn5 sn5 vss cap_cmim w=10u l=10u
XCp6 sp6 vss cap_cmim w=10u l=10u
XCn6 sn6 vss cap_cmim w=10u l=10u
XCp7 sp7 vss cap_cmim w=10u l=10u
XCn7 sn7 vss cap_cmim w=10u l=10u

.ends ladder

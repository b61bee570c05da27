* routes to the eight registers
Croute4 code4 0 {24*cwire}
Croute3 code3 0 {8*cwire}
Croute2 code2 0 {40*cwire}
Croute1 code1 0 {16*cwire}
Croute0 code0 0 {32*cwire}
Croute_apply apply 0 {24*cwire}
Crstb rstb 0 {cwire}

* ANCREL trim_dc path sources: written by tb/trim_dc_path.py, not by hand
* output code at VDDH level
bs0 vsel0_s 0 v = pwl(v(path),
+ 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0,
+ 8, 0, 9, 0, 10, 0, 11, 0, 12, 0, 13, 0, 14, 0, 15, 0,
+ 16, 0, 17, 0, 18, 0, 19, 0, 20, 0, 21, 0, 22, 0, 23, 0,
+ 24, 0, 25, 0, 26, 0, 27, 0, 28, 0, 29, 0, 30, 0, 31, 0,
+ 32, 0, 33, 0, 34, 0, 35, 0, 36, 0, 37, 0, 38, 0, 39, 0,
+ 40, 0, 41, 0, 42, 0, 43, 0, 44, 0, 45, 0, 46, 0, 47, 0,
+ 48, 0, 49, 0, 50, 0, 51, 0, 52, 0, 53, 0, 54, 0, 55, 0,
+ 56, 0, 57, 0, 58, 0, 59, 0, 60, 0, 61, 0, 62, 0, 63, 0,
+ 64, 0, 65, 0, 66, 0, 100, 0, 101, 0, 102, {vdd}, 103, {vdd}, 104, {vdd},
+ 105, {vdd}, 106, 0, 107, 0, 108, 0, 109, 0, 110, {vdd}, 111, {vdd}, 112, {vdd},
+ 113, {vdd}, 114, 0, 115, 0, 116, 0, 117, 0, 118, {vdd}, 119, {vdd}, 120, {vdd},
+ 121, {vdd}, 122, 0, 123, 0, 124, 0, 125, 0, 126, {vdd}, 127, {vdd}, 128, {vdd},
+ 129, {vdd}, 130, 0, 131, 0)
bs1 vsel1_s 0 v = pwl(v(path),
+ 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0,
+ 8, 0, 9, 0, 10, 0, 11, 0, 12, 0, 13, 0, 14, 0, 15, 0,
+ 16, 0, 17, 0, 18, 0, 19, 0, 20, 0, 21, 0, 22, 0, 23, 0,
+ 24, 0, 25, 0, 26, 0, 27, 0, 28, 0, 29, 0, 30, 0, 31, 0,
+ 32, 0, 33, 0, 34, 0, 35, 0, 36, 0, 37, 0, 38, 0, 39, 0,
+ 40, 0, 41, 0, 42, 0, 43, 0, 44, 0, 45, 0, 46, 0, 47, 0,
+ 48, 0, 49, 0, 50, 0, 51, 0, 52, 0, 53, 0, 54, 0, 55, 0,
+ 56, 0, 57, 0, 58, 0, 59, 0, 60, 0, 61, 0, 62, 0, 63, 0,
+ 64, 0, 65, 0, 66, 0, 100, 0, 101, 0, 102, 0, 103, 0, 104, {vdd},
+ 105, {vdd}, 106, {vdd}, 107, {vdd}, 108, {vdd}, 109, {vdd}, 110, {vdd}, 111, {vdd}, 112, 0,
+ 113, 0, 114, 0, 115, 0, 116, 0, 117, 0, 118, 0, 119, 0, 120, {vdd},
+ 121, {vdd}, 122, {vdd}, 123, {vdd}, 124, {vdd}, 125, {vdd}, 126, {vdd}, 127, {vdd}, 128, 0,
+ 129, 0, 130, 0, 131, 0)
bs2 vsel2_s 0 v = pwl(v(path),
+ 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0,
+ 8, 0, 9, 0, 10, 0, 11, 0, 12, 0, 13, 0, 14, 0, 15, 0,
+ 16, 0, 17, 0, 18, 0, 19, 0, 20, 0, 21, 0, 22, 0, 23, 0,
+ 24, 0, 25, 0, 26, 0, 27, 0, 28, 0, 29, 0, 30, 0, 31, 0,
+ 32, 0, 33, 0, 34, 0, 35, 0, 36, 0, 37, 0, 38, 0, 39, 0,
+ 40, 0, 41, 0, 42, 0, 43, 0, 44, 0, 45, 0, 46, 0, 47, 0,
+ 48, 0, 49, 0, 50, 0, 51, 0, 52, 0, 53, 0, 54, 0, 55, 0,
+ 56, 0, 57, 0, 58, 0, 59, 0, 60, 0, 61, 0, 62, 0, 63, 0,
+ 64, 0, 65, 0, 66, 0, 100, 0, 101, 0, 102, 0, 103, 0, 104, 0,
+ 105, 0, 106, 0, 107, 0, 108, {vdd}, 109, {vdd}, 110, {vdd}, 111, {vdd}, 112, {vdd},
+ 113, {vdd}, 114, {vdd}, 115, {vdd}, 116, {vdd}, 117, {vdd}, 118, {vdd}, 119, {vdd}, 120, {vdd},
+ 121, {vdd}, 122, {vdd}, 123, {vdd}, 124, 0, 125, 0, 126, 0, 127, 0, 128, 0,
+ 129, 0, 130, 0, 131, 0)
bs3 vsel3_s 0 v = pwl(v(path),
+ 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0,
+ 8, 0, 9, 0, 10, 0, 11, 0, 12, 0, 13, 0, 14, 0, 15, 0,
+ 16, 0, 17, 0, 18, 0, 19, 0, 20, 0, 21, 0, 22, 0, 23, 0,
+ 24, 0, 25, 0, 26, 0, 27, 0, 28, 0, 29, 0, 30, 0, 31, 0,
+ 32, 0, 33, 0, 34, 0, 35, 0, 36, 0, 37, 0, 38, 0, 39, 0,
+ 40, 0, 41, 0, 42, 0, 43, 0, 44, 0, 45, 0, 46, 0, 47, 0,
+ 48, 0, 49, 0, 50, 0, 51, 0, 52, 0, 53, 0, 54, 0, 55, 0,
+ 56, 0, 57, 0, 58, 0, 59, 0, 60, 0, 61, 0, 62, 0, 63, 0,
+ 64, 0, 65, 0, 66, 0, 100, 0, 101, 0, 102, 0, 103, 0, 104, 0,
+ 105, 0, 106, 0, 107, 0, 108, 0, 109, 0, 110, 0, 111, 0, 112, 0,
+ 113, 0, 114, 0, 115, 0, 116, {vdd}, 117, {vdd}, 118, {vdd}, 119, {vdd}, 120, {vdd},
+ 121, {vdd}, 122, {vdd}, 123, {vdd}, 124, {vdd}, 125, {vdd}, 126, {vdd}, 127, {vdd}, 128, {vdd},
+ 129, {vdd}, 130, {vdd}, 131, {vdd})
* trim code and cal at VDDL level
bt0 trim0_s 0 v = pwl(v(path),
+ 0, 0, 1, 0, 2, {vddl}, 3, 0, 4, {vddl}, 5, 0, 6, {vddl}, 7, 0,
+ 8, {vddl}, 9, 0, 10, {vddl}, 11, 0, 12, {vddl}, 13, 0, 14, {vddl}, 15, 0,
+ 16, {vddl}, 17, 0, 18, {vddl}, 19, 0, 20, {vddl}, 21, 0, 22, {vddl}, 23, 0,
+ 24, {vddl}, 25, 0, 26, {vddl}, 27, 0, 28, {vddl}, 29, 0, 30, {vddl}, 31, 0,
+ 32, {vddl}, 33, 0, 34, {vddl}, 35, 0, 36, {vddl}, 37, 0, 38, {vddl}, 39, 0,
+ 40, {vddl}, 41, 0, 42, {vddl}, 43, 0, 44, {vddl}, 45, 0, 46, {vddl}, 47, 0,
+ 48, {vddl}, 49, 0, 50, {vddl}, 51, 0, 52, {vddl}, 53, 0, 54, {vddl}, 55, 0,
+ 56, {vddl}, 57, 0, 58, {vddl}, 59, 0, 60, {vddl}, 61, 0, 62, {vddl}, 63, 0,
+ 64, {vddl}, 65, 0, 66, {vddl}, 100, {vddl * bit(trim_held, 0)}, 101, {vddl * bit(trim_held, 0)}, 102, {vddl * bit(trim_held, 0)}, 103, {vddl * bit(trim_held, 0)}, 104, {vddl * bit(trim_held, 0)},
+ 105, {vddl * bit(trim_held, 0)}, 106, {vddl * bit(trim_held, 0)}, 107, {vddl * bit(trim_held, 0)}, 108, {vddl * bit(trim_held, 0)}, 109, {vddl * bit(trim_held, 0)}, 110, {vddl * bit(trim_held, 0)}, 111, {vddl * bit(trim_held, 0)}, 112, {vddl * bit(trim_held, 0)},
+ 113, {vddl * bit(trim_held, 0)}, 114, {vddl * bit(trim_held, 0)}, 115, {vddl * bit(trim_held, 0)}, 116, {vddl * bit(trim_held, 0)}, 117, {vddl * bit(trim_held, 0)}, 118, {vddl * bit(trim_held, 0)}, 119, {vddl * bit(trim_held, 0)}, 120, {vddl * bit(trim_held, 0)},
+ 121, {vddl * bit(trim_held, 0)}, 122, {vddl * bit(trim_held, 0)}, 123, {vddl * bit(trim_held, 0)}, 124, {vddl * bit(trim_held, 0)}, 125, {vddl * bit(trim_held, 0)}, 126, {vddl * bit(trim_held, 0)}, 127, {vddl * bit(trim_held, 0)}, 128, {vddl * bit(trim_held, 0)},
+ 129, {vddl * bit(trim_held, 0)}, 130, {vddl * bit(trim_held, 0)}, 131, {vddl * bit(trim_held, 0)})
bt1 trim1_s 0 v = pwl(v(path),
+ 0, 0, 1, 0, 2, {vddl}, 3, 0, 4, 0, 5, {vddl}, 6, {vddl}, 7, 0,
+ 8, 0, 9, {vddl}, 10, {vddl}, 11, 0, 12, 0, 13, {vddl}, 14, {vddl}, 15, 0,
+ 16, 0, 17, {vddl}, 18, {vddl}, 19, 0, 20, 0, 21, {vddl}, 22, {vddl}, 23, 0,
+ 24, 0, 25, {vddl}, 26, {vddl}, 27, 0, 28, 0, 29, {vddl}, 30, {vddl}, 31, 0,
+ 32, 0, 33, {vddl}, 34, {vddl}, 35, 0, 36, 0, 37, {vddl}, 38, {vddl}, 39, 0,
+ 40, 0, 41, {vddl}, 42, {vddl}, 43, 0, 44, 0, 45, {vddl}, 46, {vddl}, 47, 0,
+ 48, 0, 49, {vddl}, 50, {vddl}, 51, 0, 52, 0, 53, {vddl}, 54, {vddl}, 55, 0,
+ 56, 0, 57, {vddl}, 58, {vddl}, 59, 0, 60, 0, 61, {vddl}, 62, {vddl}, 63, 0,
+ 64, 0, 65, {vddl}, 66, {vddl}, 100, {vddl * bit(trim_held, 1)}, 101, {vddl * bit(trim_held, 1)}, 102, {vddl * bit(trim_held, 1)}, 103, {vddl * bit(trim_held, 1)}, 104, {vddl * bit(trim_held, 1)},
+ 105, {vddl * bit(trim_held, 1)}, 106, {vddl * bit(trim_held, 1)}, 107, {vddl * bit(trim_held, 1)}, 108, {vddl * bit(trim_held, 1)}, 109, {vddl * bit(trim_held, 1)}, 110, {vddl * bit(trim_held, 1)}, 111, {vddl * bit(trim_held, 1)}, 112, {vddl * bit(trim_held, 1)},
+ 113, {vddl * bit(trim_held, 1)}, 114, {vddl * bit(trim_held, 1)}, 115, {vddl * bit(trim_held, 1)}, 116, {vddl * bit(trim_held, 1)}, 117, {vddl * bit(trim_held, 1)}, 118, {vddl * bit(trim_held, 1)}, 119, {vddl * bit(trim_held, 1)}, 120, {vddl * bit(trim_held, 1)},
+ 121, {vddl * bit(trim_held, 1)}, 122, {vddl * bit(trim_held, 1)}, 123, {vddl * bit(trim_held, 1)}, 124, {vddl * bit(trim_held, 1)}, 125, {vddl * bit(trim_held, 1)}, 126, {vddl * bit(trim_held, 1)}, 127, {vddl * bit(trim_held, 1)}, 128, {vddl * bit(trim_held, 1)},
+ 129, {vddl * bit(trim_held, 1)}, 130, {vddl * bit(trim_held, 1)}, 131, {vddl * bit(trim_held, 1)})
bt2 trim2_s 0 v = pwl(v(path),
+ 0, 0, 1, 0, 2, {vddl}, 3, 0, 4, 0, 5, 0, 6, 0, 7, {vddl},
+ 8, {vddl}, 9, {vddl}, 10, {vddl}, 11, 0, 12, 0, 13, 0, 14, 0, 15, {vddl},
+ 16, {vddl}, 17, {vddl}, 18, {vddl}, 19, 0, 20, 0, 21, 0, 22, 0, 23, {vddl},
+ 24, {vddl}, 25, {vddl}, 26, {vddl}, 27, 0, 28, 0, 29, 0, 30, 0, 31, {vddl},
+ 32, {vddl}, 33, {vddl}, 34, {vddl}, 35, 0, 36, 0, 37, 0, 38, 0, 39, {vddl},
+ 40, {vddl}, 41, {vddl}, 42, {vddl}, 43, 0, 44, 0, 45, 0, 46, 0, 47, {vddl},
+ 48, {vddl}, 49, {vddl}, 50, {vddl}, 51, 0, 52, 0, 53, 0, 54, 0, 55, {vddl},
+ 56, {vddl}, 57, {vddl}, 58, {vddl}, 59, 0, 60, 0, 61, 0, 62, 0, 63, {vddl},
+ 64, {vddl}, 65, {vddl}, 66, {vddl}, 100, {vddl * bit(trim_held, 2)}, 101, {vddl * bit(trim_held, 2)}, 102, {vddl * bit(trim_held, 2)}, 103, {vddl * bit(trim_held, 2)}, 104, {vddl * bit(trim_held, 2)},
+ 105, {vddl * bit(trim_held, 2)}, 106, {vddl * bit(trim_held, 2)}, 107, {vddl * bit(trim_held, 2)}, 108, {vddl * bit(trim_held, 2)}, 109, {vddl * bit(trim_held, 2)}, 110, {vddl * bit(trim_held, 2)}, 111, {vddl * bit(trim_held, 2)}, 112, {vddl * bit(trim_held, 2)},
+ 113, {vddl * bit(trim_held, 2)}, 114, {vddl * bit(trim_held, 2)}, 115, {vddl * bit(trim_held, 2)}, 116, {vddl * bit(trim_held, 2)}, 117, {vddl * bit(trim_held, 2)}, 118, {vddl * bit(trim_held, 2)}, 119, {vddl * bit(trim_held, 2)}, 120, {vddl * bit(trim_held, 2)},
+ 121, {vddl * bit(trim_held, 2)}, 122, {vddl * bit(trim_held, 2)}, 123, {vddl * bit(trim_held, 2)}, 124, {vddl * bit(trim_held, 2)}, 125, {vddl * bit(trim_held, 2)}, 126, {vddl * bit(trim_held, 2)}, 127, {vddl * bit(trim_held, 2)}, 128, {vddl * bit(trim_held, 2)},
+ 129, {vddl * bit(trim_held, 2)}, 130, {vddl * bit(trim_held, 2)}, 131, {vddl * bit(trim_held, 2)})
bt3 trim3_s 0 v = pwl(v(path),
+ 0, 0, 1, 0, 2, {vddl}, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0,
+ 8, 0, 9, 0, 10, 0, 11, {vddl}, 12, {vddl}, 13, {vddl}, 14, {vddl}, 15, {vddl},
+ 16, {vddl}, 17, {vddl}, 18, {vddl}, 19, 0, 20, 0, 21, 0, 22, 0, 23, 0,
+ 24, 0, 25, 0, 26, 0, 27, {vddl}, 28, {vddl}, 29, {vddl}, 30, {vddl}, 31, {vddl},
+ 32, {vddl}, 33, {vddl}, 34, {vddl}, 35, 0, 36, 0, 37, 0, 38, 0, 39, 0,
+ 40, 0, 41, 0, 42, 0, 43, {vddl}, 44, {vddl}, 45, {vddl}, 46, {vddl}, 47, {vddl},
+ 48, {vddl}, 49, {vddl}, 50, {vddl}, 51, 0, 52, 0, 53, 0, 54, 0, 55, 0,
+ 56, 0, 57, 0, 58, 0, 59, {vddl}, 60, {vddl}, 61, {vddl}, 62, {vddl}, 63, {vddl},
+ 64, {vddl}, 65, {vddl}, 66, {vddl}, 100, {vddl * bit(trim_held, 3)}, 101, {vddl * bit(trim_held, 3)}, 102, {vddl * bit(trim_held, 3)}, 103, {vddl * bit(trim_held, 3)}, 104, {vddl * bit(trim_held, 3)},
+ 105, {vddl * bit(trim_held, 3)}, 106, {vddl * bit(trim_held, 3)}, 107, {vddl * bit(trim_held, 3)}, 108, {vddl * bit(trim_held, 3)}, 109, {vddl * bit(trim_held, 3)}, 110, {vddl * bit(trim_held, 3)}, 111, {vddl * bit(trim_held, 3)}, 112, {vddl * bit(trim_held, 3)},
+ 113, {vddl * bit(trim_held, 3)}, 114, {vddl * bit(trim_held, 3)}, 115, {vddl * bit(trim_held, 3)}, 116, {vddl * bit(trim_held, 3)}, 117, {vddl * bit(trim_held, 3)}, 118, {vddl * bit(trim_held, 3)}, 119, {vddl * bit(trim_held, 3)}, 120, {vddl * bit(trim_held, 3)},
+ 121, {vddl * bit(trim_held, 3)}, 122, {vddl * bit(trim_held, 3)}, 123, {vddl * bit(trim_held, 3)}, 124, {vddl * bit(trim_held, 3)}, 125, {vddl * bit(trim_held, 3)}, 126, {vddl * bit(trim_held, 3)}, 127, {vddl * bit(trim_held, 3)}, 128, {vddl * bit(trim_held, 3)},
+ 129, {vddl * bit(trim_held, 3)}, 130, {vddl * bit(trim_held, 3)}, 131, {vddl * bit(trim_held, 3)})
bt4 trim4_s 0 v = pwl(v(path),
+ 0, 0, 1, 0, 2, {vddl}, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0,
+ 8, 0, 9, 0, 10, 0, 11, 0, 12, 0, 13, 0, 14, 0, 15, 0,
+ 16, 0, 17, 0, 18, 0, 19, {vddl}, 20, {vddl}, 21, {vddl}, 22, {vddl}, 23, {vddl},
+ 24, {vddl}, 25, {vddl}, 26, {vddl}, 27, {vddl}, 28, {vddl}, 29, {vddl}, 30, {vddl}, 31, {vddl},
+ 32, {vddl}, 33, {vddl}, 34, {vddl}, 35, 0, 36, 0, 37, 0, 38, 0, 39, 0,
+ 40, 0, 41, 0, 42, 0, 43, 0, 44, 0, 45, 0, 46, 0, 47, 0,
+ 48, 0, 49, 0, 50, 0, 51, {vddl}, 52, {vddl}, 53, {vddl}, 54, {vddl}, 55, {vddl},
+ 56, {vddl}, 57, {vddl}, 58, {vddl}, 59, {vddl}, 60, {vddl}, 61, {vddl}, 62, {vddl}, 63, {vddl},
+ 64, {vddl}, 65, {vddl}, 66, {vddl}, 100, {vddl * bit(trim_held, 4)}, 101, {vddl * bit(trim_held, 4)}, 102, {vddl * bit(trim_held, 4)}, 103, {vddl * bit(trim_held, 4)}, 104, {vddl * bit(trim_held, 4)},
+ 105, {vddl * bit(trim_held, 4)}, 106, {vddl * bit(trim_held, 4)}, 107, {vddl * bit(trim_held, 4)}, 108, {vddl * bit(trim_held, 4)}, 109, {vddl * bit(trim_held, 4)}, 110, {vddl * bit(trim_held, 4)}, 111, {vddl * bit(trim_held, 4)}, 112, {vddl * bit(trim_held, 4)},
+ 113, {vddl * bit(trim_held, 4)}, 114, {vddl * bit(trim_held, 4)}, 115, {vddl * bit(trim_held, 4)}, 116, {vddl * bit(trim_held, 4)}, 117, {vddl * bit(trim_held, 4)}, 118, {vddl * bit(trim_held, 4)}, 119, {vddl * bit(trim_held, 4)}, 120, {vddl * bit(trim_held, 4)},
+ 121, {vddl * bit(trim_held, 4)}, 122, {vddl * bit(trim_held, 4)}, 123, {vddl * bit(trim_held, 4)}, 124, {vddl * bit(trim_held, 4)}, 125, {vddl * bit(trim_held, 4)}, 126, {vddl * bit(trim_held, 4)}, 127, {vddl * bit(trim_held, 4)}, 128, {vddl * bit(trim_held, 4)},
+ 129, {vddl * bit(trim_held, 4)}, 130, {vddl * bit(trim_held, 4)}, 131, {vddl * bit(trim_held, 4)})
bt5 trim5_s 0 v = pwl(v(path),
+ 0, {vddl}, 1, 0, 2, {vddl}, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0,
+ 8, 0, 9, 0, 10, 0, 11, 0, 12, 0, 13, 0, 14, 0, 15, 0,
+ 16, 0, 17, 0, 18, 0, 19, 0, 20, 0, 21, 0, 22, 0, 23, 0,
+ 24, 0, 25, 0, 26, 0, 27, 0, 28, 0, 29, 0, 30, 0, 31, 0,
+ 32, 0, 33, 0, 34, 0, 35, {vddl}, 36, {vddl}, 37, {vddl}, 38, {vddl}, 39, {vddl},
+ 40, {vddl}, 41, {vddl}, 42, {vddl}, 43, {vddl}, 44, {vddl}, 45, {vddl}, 46, {vddl}, 47, {vddl},
+ 48, {vddl}, 49, {vddl}, 50, {vddl}, 51, {vddl}, 52, {vddl}, 53, {vddl}, 54, {vddl}, 55, {vddl},
+ 56, {vddl}, 57, {vddl}, 58, {vddl}, 59, {vddl}, 60, {vddl}, 61, {vddl}, 62, {vddl}, 63, {vddl},
+ 64, {vddl}, 65, {vddl}, 66, {vddl}, 100, {vddl * bit(trim_held, 5)}, 101, {vddl * bit(trim_held, 5)}, 102, {vddl * bit(trim_held, 5)}, 103, {vddl * bit(trim_held, 5)}, 104, {vddl * bit(trim_held, 5)},
+ 105, {vddl * bit(trim_held, 5)}, 106, {vddl * bit(trim_held, 5)}, 107, {vddl * bit(trim_held, 5)}, 108, {vddl * bit(trim_held, 5)}, 109, {vddl * bit(trim_held, 5)}, 110, {vddl * bit(trim_held, 5)}, 111, {vddl * bit(trim_held, 5)}, 112, {vddl * bit(trim_held, 5)},
+ 113, {vddl * bit(trim_held, 5)}, 114, {vddl * bit(trim_held, 5)}, 115, {vddl * bit(trim_held, 5)}, 116, {vddl * bit(trim_held, 5)}, 117, {vddl * bit(trim_held, 5)}, 118, {vddl * bit(trim_held, 5)}, 119, {vddl * bit(trim_held, 5)}, 120, {vddl * bit(trim_held, 5)},
+ 121, {vddl * bit(trim_held, 5)}, 122, {vddl * bit(trim_held, 5)}, 123, {vddl * bit(trim_held, 5)}, 124, {vddl * bit(trim_held, 5)}, 125, {vddl * bit(trim_held, 5)}, 126, {vddl * bit(trim_held, 5)}, 127, {vddl * bit(trim_held, 5)}, 128, {vddl * bit(trim_held, 5)},
+ 129, {vddl * bit(trim_held, 5)}, 130, {vddl * bit(trim_held, 5)}, 131, {vddl * bit(trim_held, 5)})
bcal cal_s 0 v = pwl(v(path),
+ 0, 0, 1, 0, 2, 0, 3, {vddl}, 4, {vddl}, 5, {vddl}, 6, {vddl}, 7, {vddl},
+ 8, {vddl}, 9, {vddl}, 10, {vddl}, 11, {vddl}, 12, {vddl}, 13, {vddl}, 14, {vddl}, 15, {vddl},
+ 16, {vddl}, 17, {vddl}, 18, {vddl}, 19, {vddl}, 20, {vddl}, 21, {vddl}, 22, {vddl}, 23, {vddl},
+ 24, {vddl}, 25, {vddl}, 26, {vddl}, 27, {vddl}, 28, {vddl}, 29, {vddl}, 30, {vddl}, 31, {vddl},
+ 32, {vddl}, 33, {vddl}, 34, {vddl}, 35, {vddl}, 36, {vddl}, 37, {vddl}, 38, {vddl}, 39, {vddl},
+ 40, {vddl}, 41, {vddl}, 42, {vddl}, 43, {vddl}, 44, {vddl}, 45, {vddl}, 46, {vddl}, 47, {vddl},
+ 48, {vddl}, 49, {vddl}, 50, {vddl}, 51, {vddl}, 52, {vddl}, 53, {vddl}, 54, {vddl}, 55, {vddl},
+ 56, {vddl}, 57, {vddl}, 58, {vddl}, 59, {vddl}, 60, {vddl}, 61, {vddl}, 62, {vddl}, 63, {vddl},
+ 64, {vddl}, 65, {vddl}, 66, {vddl}, 100, 0, 101, 0, 102, 0, 103, 0, 104, 0,
+ 105, 0, 106, 0, 107, 0, 108, 0, 109, 0, 110, 0, 111, 0, 112, 0,
+ 113, 0, 114, 0, 115, 0, 116, 0, 117, 0, 118, 0, 119, 0, 120, 0,
+ 121, 0, 122, 0, 123, 0, 124, 0, 125, 0, 126, 0, 127, 0, 128, 0,
+ 129, 0, 130, 0, 131, 0)
* load current
bload vout 0 i = pwl(v(path),
+ 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0,
+ 8, 0, 9, 0, 10, 0, 11, 0, 12, 0, 13, 0, 14, 0, 15, 0,
+ 16, 0, 17, 0, 18, 0, 19, 0, 20, 0, 21, 0, 22, 0, 23, 0,
+ 24, 0, 25, 0, 26, 0, 27, 0, 28, 0, 29, 0, 30, 0, 31, 0,
+ 32, 0, 33, 0, 34, 0, 35, 0, 36, 0, 37, 0, 38, 0, 39, 0,
+ 40, 0, 41, 0, 42, 0, 43, 0, 44, 0, 45, 0, 46, 0, 47, 0,
+ 48, 0, 49, 0, 50, 0, 51, 0, 52, 0, 53, 0, 54, 0, 55, 0,
+ 56, 0, 57, 0, 58, 0, 59, 0, 60, 0, 61, 0, 62, 0, 63, 0,
+ 64, 0, 65, 0, 66, 0, 100, 0, 101, 500u, 102, 500u, 103, 0, 104, 0,
+ 105, 500u, 106, 500u, 107, 0, 108, 0, 109, 500u, 110, 500u, 111, 0, 112, 0,
+ 113, 500u, 114, 500u, 115, 0, 116, 0, 117, 500u, 118, 500u, 119, 0, 120, 0,
+ 121, 500u, 122, 500u, 123, 0, 124, 0, 125, 500u, 126, 500u, 127, 0, 128, 0,
+ 129, 500u, 130, 500u, 131, 0)

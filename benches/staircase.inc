* blendfold code staircase stimulus
* One level per clock at the centre of a code, through codes 1 to 16, the
* three fold boundaries and codes 48 to 62. Level n is sampled on falling
* edge n and is applied 2 ns after falling edge n - 1, while the switch is open.
.param lsb=15.625m
.func level(code) {1.0 + (code - 31.5) * lsb / 2}
.func change(n) {25n * (n - 1 - early) - 10n}

vdd vdd 0 {vdd}
vstep inp_source 0 pwl(0 {level(32)}
+ {change(20)} {level(32)} {change(20) + 0.5n} {level(1)}
+ {change(21)} {level(1)} {change(21) + 0.5n} {level(2)}
+ {change(22)} {level(2)} {change(22) + 0.5n} {level(3)}
+ {change(23)} {level(3)} {change(23) + 0.5n} {level(4)}
+ {change(24)} {level(4)} {change(24) + 0.5n} {level(5)}
+ {change(25)} {level(5)} {change(25) + 0.5n} {level(6)}
+ {change(26)} {level(6)} {change(26) + 0.5n} {level(7)}
+ {change(27)} {level(7)} {change(27) + 0.5n} {level(8)}
+ {change(28)} {level(8)} {change(28) + 0.5n} {level(9)}
+ {change(29)} {level(9)} {change(29) + 0.5n} {level(10)}
+ {change(30)} {level(10)} {change(30) + 0.5n} {level(11)}
+ {change(31)} {level(11)} {change(31) + 0.5n} {level(12)}
+ {change(32)} {level(12)} {change(32) + 0.5n} {level(13)}
+ {change(33)} {level(13)} {change(33) + 0.5n} {level(14)}
+ {change(34)} {level(14)} {change(34) + 0.5n} {level(15)}
+ {change(35)} {level(15)} {change(35) + 0.5n} {level(16)}
+ {change(36)} {level(16)} {change(36) + 0.5n} {level(31)}
+ {change(37)} {level(31)} {change(37) + 0.5n} {level(32)}
+ {change(38)} {level(32)} {change(38) + 0.5n} {level(47)}
+ {change(39)} {level(47)} {change(39) + 0.5n} {level(48)}
+ {change(40)} {level(48)} {change(40) + 0.5n} {level(49)}
+ {change(41)} {level(49)} {change(41) + 0.5n} {level(50)}
+ {change(42)} {level(50)} {change(42) + 0.5n} {level(51)}
+ {change(43)} {level(51)} {change(43) + 0.5n} {level(52)}
+ {change(44)} {level(52)} {change(44) + 0.5n} {level(53)}
+ {change(45)} {level(53)} {change(45) + 0.5n} {level(54)}
+ {change(46)} {level(54)} {change(46) + 0.5n} {level(55)}
+ {change(47)} {level(55)} {change(47) + 0.5n} {level(56)}
+ {change(48)} {level(56)} {change(48) + 0.5n} {level(57)}
+ {change(49)} {level(57)} {change(49) + 0.5n} {level(58)}
+ {change(50)} {level(58)} {change(50) + 0.5n} {level(59)}
+ {change(51)} {level(59)} {change(51) + 0.5n} {level(60)}
+ {change(52)} {level(60)} {change(52) + 0.5n} {level(61)}
+ {change(53)} {level(61)} {change(53) + 0.5n} {level(62)})

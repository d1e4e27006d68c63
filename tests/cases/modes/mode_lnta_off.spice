* linear mode with the LNTA off, word 0000_1010

vtester_rst_n tester_rst_n 0 pwl(0n 0 5n 0 5.1n {vdd})
rtester_rst_n tester_rst_n rst_n 50

vtester_sclk tester_sclk 0 pwl(0n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0 20n 0 20.1n {vdd}
+ 24n {vdd} 24.1n 0 28n 0 28.1n {vdd} 32n {vdd} 32.1n 0 36n 0 36.1n {vdd} 40n {vdd}
+ 40.1n 0 44n 0 44.1n {vdd} 48n {vdd} 48.1n 0 52n 0 52.1n {vdd} 56n {vdd} 56.1n 0 60n 0
+ 60.1n {vdd} 64n {vdd} 64.1n 0 68n 0 68.1n {vdd} 72n {vdd} 72.1n 0)
rtester_sclk tester_sclk sclk 50

vtester_sdi tester_sdi 0 pwl(0n 0 40n 0 40.1n {vdd} 48n {vdd} 48.1n 0 56n 0 56.1n {vdd}
+ 64n {vdd} 64.1n 0)
rtester_sdi tester_sdi sdi 50

vtester_sload tester_sload 0 pwl(0n 0 76n 0 76.1n {vdd} 84n {vdd} 84.1n 0)
rtester_sload tester_sload sload 50

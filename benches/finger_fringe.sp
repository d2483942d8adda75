radar_rx extraction check: one squarer quad device as the kit's 10-finger device, as ten single fingers and as ten shares

* The same 20/0.3 um nmos three ways, with the areas that Magic extracts for its fingers: a (the schematic's and
* the merged netlist's) w=20u ng=10, b (Magic's) ten w=2u fingers, c ten fingers each written as a tenth of a.
* Each side has its own gate and drain sources, and the AC current into each gives its capacitance at 3.7 GHz.

* signoff runs a deck only with a cell of its configuration, so the core sits here unpowered
xcore 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rx_core

vga ga 0 dc 0.6 ac 1
vda da 0 dc 0.6
vgb gb 0 dc 0.6 ac 1
vdb db 0 dc 0.6
vgc gc 0 dc 0.6 ac 1
vdc dc 0 dc 0.6

xa da ga 0 0 sg13_lv_nmos w=20u l=0.3u ng=10 ad=3.8p as=3.8p pd=23.8u ps=23.8u pre_layout=0
xb1 db gb 0 0 sg13_lv_nmos w=2u l=0.3u ad=0.38p as=0.38p pd=2.38u ps=2.38u pre_layout=0
xb2 db gb 0 0 sg13_lv_nmos w=2u l=0.3u ad=0.38p as=0.38p pd=2.38u ps=2.38u pre_layout=0
xb3 db gb 0 0 sg13_lv_nmos w=2u l=0.3u ad=0.38p as=0.38p pd=2.38u ps=2.38u pre_layout=0
xb4 db gb 0 0 sg13_lv_nmos w=2u l=0.3u ad=0.38p as=0.38p pd=2.38u ps=2.38u pre_layout=0
xb5 db gb 0 0 sg13_lv_nmos w=2u l=0.3u ad=0.38p as=0.38p pd=2.38u ps=2.38u pre_layout=0
xb6 db gb 0 0 sg13_lv_nmos w=2u l=0.3u ad=0.38p as=0.38p pd=2.38u ps=2.38u pre_layout=0
xb7 db gb 0 0 sg13_lv_nmos w=2u l=0.3u ad=0.38p as=0.38p pd=2.38u ps=2.38u pre_layout=0
xb8 db gb 0 0 sg13_lv_nmos w=2u l=0.3u ad=0.38p as=0.38p pd=2.38u ps=2.38u pre_layout=0
xb9 db gb 0 0 sg13_lv_nmos w=2u l=0.3u ad=0.38p as=0.38p pd=2.38u ps=2.38u pre_layout=0
xb10 db gb 0 0 sg13_lv_nmos w=2u l=0.3u ad=0.38p as=0.38p pd=2.38u ps=2.38u pre_layout=0
xc1 dc gc 0 0 sg13_lv_nmos w=20u l=0.3u ng=10 m=0.1 ad=3.8p as=3.8p pd=23.8u ps=23.8u pre_layout=0
xc2 dc gc 0 0 sg13_lv_nmos w=20u l=0.3u ng=10 m=0.1 ad=3.8p as=3.8p pd=23.8u ps=23.8u pre_layout=0
xc3 dc gc 0 0 sg13_lv_nmos w=20u l=0.3u ng=10 m=0.1 ad=3.8p as=3.8p pd=23.8u ps=23.8u pre_layout=0
xc4 dc gc 0 0 sg13_lv_nmos w=20u l=0.3u ng=10 m=0.1 ad=3.8p as=3.8p pd=23.8u ps=23.8u pre_layout=0
xc5 dc gc 0 0 sg13_lv_nmos w=20u l=0.3u ng=10 m=0.1 ad=3.8p as=3.8p pd=23.8u ps=23.8u pre_layout=0
xc6 dc gc 0 0 sg13_lv_nmos w=20u l=0.3u ng=10 m=0.1 ad=3.8p as=3.8p pd=23.8u ps=23.8u pre_layout=0
xc7 dc gc 0 0 sg13_lv_nmos w=20u l=0.3u ng=10 m=0.1 ad=3.8p as=3.8p pd=23.8u ps=23.8u pre_layout=0
xc8 dc gc 0 0 sg13_lv_nmos w=20u l=0.3u ng=10 m=0.1 ad=3.8p as=3.8p pd=23.8u ps=23.8u pre_layout=0
xc9 dc gc 0 0 sg13_lv_nmos w=20u l=0.3u ng=10 m=0.1 ad=3.8p as=3.8p pd=23.8u ps=23.8u pre_layout=0
xc10 dc gc 0 0 sg13_lv_nmos w=20u l=0.3u ng=10 m=0.1 ad=3.8p as=3.8p pd=23.8u ps=23.8u pre_layout=0

.control
op
let id_device_ua = -1e6*i(vda)
let id_fingers_ua = -1e6*i(vdb)
let id_shares_ua = -1e6*i(vdc)
ac lin 1 3.7g 3.7g
let cgg_device_ff = -1e15*imag(i(vga))/(2*pi*3.7e9)
let cgg_fingers_ff = -1e15*imag(i(vgb))/(2*pi*3.7e9)
let cgg_shares_ff = -1e15*imag(i(vgc))/(2*pi*3.7e9)
let cgd_device_ff = 1e15*imag(i(vda))/(2*pi*3.7e9)
let cgd_fingers_ff = 1e15*imag(i(vdb))/(2*pi*3.7e9)
let cgd_shares_ff = 1e15*imag(i(vdc))/(2*pi*3.7e9)
echo "id_device_ua = $&op1.id_device_ua"
echo "id_fingers_ua = $&op1.id_fingers_ua"
echo "id_shares_ua = $&op1.id_shares_ua"
echo "cgg_device_ff = $&cgg_device_ff"
echo "cgg_fingers_ff = $&cgg_fingers_ff"
echo "cgg_shares_ff = $&cgg_shares_ff"
echo "cgd_device_ff = $&cgd_device_ff"
echo "cgd_fingers_ff = $&cgd_fingers_ff"
echo "cgd_shares_ff = $&cgd_shares_ff"
.endc
.end

/*
 * Generated file, written by ugli liberty --kit sky130A --corner ff_n40C_1v95 --view extracted --cells nand3_1,nor4_1,a2111oi_0,einvp_1,ebufn_2,ebufn_8,inv_1,buf_1,nand2_1 --results build/results/ff_n40C_1v95.json --pending signoff/pending --out build/lib/ugli_sky130_fd_sc_hd__ff_n40C_1v95.lib
 * from the results of ugli merge --out build/results/ff_n40C_1v95.json build/results/ff_n40C_1v95/nand3_1.json build/results/ff_n40C_1v95/nor4_1.json build/results/ff_n40C_1v95/a2111oi_0.json build/results/ff_n40C_1v95/einvp_1.json build/results/ff_n40C_1v95/ebufn_2.json build/results/ff_n40C_1v95/ebufn_8.json build/results/ff_n40C_1v95/inv_1.json build/results/ff_n40C_1v95/buf_1.json build/results/ff_n40C_1v95/nand2_1.json
 * which `make corner` runs. Do not edit it. Run the command again.
 * It holds every one of the catalogue's 9 cells.
 * The leakage groups of the static cells are left out, as the row leak:static/ff_n40C_1v95 of signoff/pending says.
 * The leakage groups of the three-state cells are left out, as the row leak:three-state/ff_n40C_1v95 of signoff/pending says.
 * Manifest
 *   kit sky130A, extracted view, corner ff_n40C_1v95, section ff, VDD 1.95 V, temperature -40 C
 *   ngspice ngspice-45
 *   operating point options rungs 1e-05/1e-19, 1e-05/1e-18, 0.0001/1e-17, 0.001/1e-16, 0.001/1e-15 (reltol/abstol), gmin steps 1e-15 1e-16 1e-17 1e-18, written at 1e-17, itl1=2000 vntol=1e-6 chgtol=1e-14, linear solver sparse then klu
 *   transient options gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18 itl1=100 sparse
 *   model files (SHA-256)
 *     450b49b213811b230d3f3b2e066fd37291f8d76588ecfb9d0d181e016e6e5132 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_var_hvt.model.spice
 *     ef07259bd556443e004118ffbfab8f8844f225ecfffb29252e3d1550afeee0d1 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_var_lvt.model.spice
 *     5ada599ddd709e0b505fe9e1ba49d0c898c039ea9b1f78929845f68cf378b164 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield.model.spice
 *     cb18395a9663de9c78cc5b68bd04dc09af0ae955776296f11ed19727a90f51b1 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield.model.spice
 *     1d1e7826d37b70c0d713f8c143c622d29ca5339b7393d4f9e7527942323dd00f $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p7x06p1_m1m2m3m4_shieldl1_fingercap.model.spice
 *     574e2bbfa7cd17a8896ef3b5368d83a5be9d5745beecfaad1c6749065945b26e $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p7x11p1_m1m2m3m4_shieldl1_fingercap.model.spice
 *     a33318e0ef6424e31d4bdc84bfd3b9b1b7b70666948e7049047f7f9aa1d1a71f $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p7x21p1_m1m2m3m4_shieldl1_fingercap.model.spice
 *     d5bbcea2c2037ebc2a18fff481eabf558131c20b0f2ff5412801cf4b4e422af6 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p7x41p1_m1m2m3m4_shieldl1_fingercap.model.spice
 *     426e06d06ae9f9622fd78b2d4541498dda35331458a04a68b2f3161d5e979a78 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p9x06p1_m1m2m3m4_shieldl1_fingercap2.model.spice
 *     89d37d413cfd05ebe4c8ef4f991d87988d32a241c1337cbf2631d0c8ca7bc897 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3.model.spice
 *     ef5f762609aaf8d878f53243750be327b49dcae13e85ea513f8f231e6e75f823 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_l1m1m2_noshield.model.spice
 *     75805b32c6eda8e4a2cf99ce8576665e5cd607a03965f0fab4a710e3542cb114 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_l1m1m2_noshield_o1.model.spice
 *     ec9dd0a27839742020eccd8d029af42b7a136cbe03612924ea3600ebec5fbbac $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_l1m1m2_shieldpo_floatm3.model.spice
 *     6933291234a614ec15ecc414ad200d768a6071de4582aeca90d240e6d540cbd2 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield.model.spice
 *     6f58199124ce1837e16d31732dea4cc4d1ce0f90901e4c9af71eaad0ec540dd8 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield_o1nhv.model.spice
 *     35e9d616992a0daa28f585db8c62c46ddcdf903d36d4bba021f81562055cd1c5 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield_o1phv.model.spice
 *     077635061076a7424deed26a8287c04463d109c7dade8bd69cc448aeb0e24c94 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield_o2.model.spice
 *     a304e161002b025b2b4f2711136e82bf60daf886f44ebd64e2dc21848f8ac24d $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_shieldl1.model.spice
 *     843c72841b193f533d3b9202ef5ed8394600e7a1ae76c9e79f668012a7e57c7b $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1.model.spice
 *     cf72fe1a83b78d6ea4c1e6642ebbeeed4cce2f1576ebacd1877345169338b4a9 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1m5_floatm4.model.spice
 *     3ba9ebf584a8d918da8c2e2cd3367d7a4126e987f0b211ce031bcc6315ddd6d4 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_05p9x05p9_m1m2m3m4_shieldl1_wafflecap.model.spice
 *     1ddbf337f0181395931ae806c62e41f146c3546d4fdbf9f696ad513cdc43964d $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_06p8x06p1_l1m1m2m3_shieldpom4.model.spice
 *     bac04f2476f5f59ce3d2635012b45e769d30bf9f7e37184670d7880470ba094c $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_06p8x06p1_m1m2m3_shieldl1m4.model.spice
 *     75c89ac6b817329916242a2f76c150a51648cbe231d12be6bd486c80b74b2b10 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_l1m1m2_noshield.model.spice
 *     7f0bf5a9d06a65f5b5a8ccffef993314d67f1446a88ef1d28de7da07516b7a85 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_l1m1m2_noshield_o1.model.spice
 *     e9e21bc894b057eae0f9ba097f264def5812fb023a0dcc7e191ef419acd08c85 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_l1m1m2_shieldpo_floatm3.model.spice
 *     58dbfb2f99a6c018f92f8fcd2b858d7d2557bbb72853f2403429844d3677c382 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield.model.spice
 *     e82ab695db790c216d21cce02af5a92746e594f19baa2b41efafa52fd1423ae5 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_shieldl1.model.spice
 *     af59c5d1cdbee04d8d6b0288222b8a728feb7059c38eb958449ba78cef57b8bf $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_m1m2m3_shieldl1.model.spice
 *     da793ff90e4a0f4c6e391c9df38c4cab8f55fc696caeac53e374299062bc94f8 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_m1m2m3_shieldl1m5_floatm4.model.spice
 *     3f097889845cac35adee04665a5294bfa76d3913481012ce5281b50bca070e24 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p3x11p3_m1m2m3m4_shieldl1_wafflecap.model.spice
 *     2bb6db3a27902e6e3f95c4184f28347650bfdca806fe0a3e5b4f3d658243c060 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p3x11p8_l1m1m2m3m4_shieldm5_nhv.model.spice
 *     70941ff54f00d092d781acac4f3e9b1b37b9f69cd47206af585edb816e9b8aa2 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p3x11p8_l1m1m2m3m4_shieldm5_nhv__base.model.spice
 *     a692e84e822e06a13a80248817039662b32bd70574bab120dd331d3aeaf860cc $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_noshield.model.spice
 *     1756a8075100188aa14e7ea7aa4ebfe5aaf7d952686f4697328de664552d51bc $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_shieldpom3.model.spice
 *     d061413a098abd3200c8f793cc3d49c0684b694ac92c2a234f9782722d27aa96 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3_shieldm4.model.spice
 *     f89f5926560580da9b4032a7e7b25b287830c8dc5535dd7f6a70f4922fd344e4 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3_shieldpom4.model.spice
 *     4298c99e69fc2d2002c60c0c8cdf2433473523b881756bb3ec6caf2f242eca15 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldm5.model.spice
 *     709267ddbf511a083935671e3342abe2b0882eb54408a5f48214a396c067d535 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldpom5.model.spice
 *     2c1c793a7a735a73cb660217bfacd2d99488f9783ad7b655bed43085fd940fb4 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldpom5_x.model.spice
 *     dcb7be8ab25bdbd713af1a05d83917087fd8fd84df87d0c358a85d1ed3b0a467 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield.model.spice
 *     745d07ac45743c842835d99135bb794c2b761791bddec837aea845c9192cdd6a $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_shieldl1.model.spice
 *     470feafc452b3cc8c021b81616db38c4644ce8b2fd8458e59f86fe4693034b67 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3_shieldl1.model.spice
 *     3f66908aeba3f7623e41b53c9a7447b84761b64a7404cdc37fc008fd68711748 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3_shieldl1m5_floatm4.model.spice
 *     70921b5bac4f58b95e6c1fb435b61f0df848006772c6ededf2fcf445fda56206 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3m4_shieldl1m5.model.spice
 *     b8e5ab03db75a9f7094e5afc50cff7bbf7db5d8ae6902d6ece51332ceee3b66d $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3m4_shieldm5.model.spice
 *     0535b752338e25aaee54a60c9e470c81083ffe5ccbde921c82da69f6414c62fa $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m4_noshield.model.spice
 *     9c51ae7a30dc108b6bfe05847199fb94d4e38d8f8ba3bdaad0bca47d4cf30c69 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_44p7x23p1_pol1m1m2m3m4m5_noshield.model.spice
 *     3134e9ffc310d89e29ce5356b7b55d71f3a47ae4b7517ec5f66d0ca606ccdf18 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pd2nw_11v0.model.spice
 *     768e5990e071efeb43a39afb5d8c96b97770e73365b21438c38d1f88324830a6 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pd2nw_11v0_no_rs.model.spice
 *     47c33e82bd01f8a5419bc08d7de023c220d836f48c47c82be60d95fb8c84487f $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pw2nd_11v0.model.spice
 *     994abbe3a243c6b0f8bd30e9b404aa0c061866233c0f25d0fac9a351b4aa1674 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pw2nd_11v0_no_rs.model.spice
 *     b00978da581468871971827a5d635440c7df9b7648ee52ba3dd8b8f26da64d80 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8.pm3.spice
 *     0206cc43047aaa9fbdf2162f70efc716b33e4149362009f1cb8b76ed6e66ff35 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8__ff.corner.spice
 *     81949e8a3832577373fe5889135ef412655d8c9b66e7778f4b57e5db6ae83ffb $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pd2nw_11v0_100.model.spice
 *     ac2d2c6c781eb31bae49ec1bc26816c6181f59e861e0f83c087eec2a0ba37894 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pd2nw_11v0_200.model.spice
 *     16674f438a0df89c527c34b97ee83be575edf283e200bb14f2b4769f75a78cb6 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pd2nw_11v0_300.model.spice
 *     5f622b163456209f0257634ae856e54187692096c06bed8713e09ef36d6e24c2 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pw2nd_11v0_100.model.spice
 *     5e06256cf70877d885f077161b646c54de8bfe4ed63b1bec1f7f7b79ae95ab07 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pw2nd_11v0_200.model.spice
 *     a69c18728274760f35d64e0553bff48de8008c3b8935289bdd86a254582c2160 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pw2nd_11v0_300.model.spice
 *     0ce88958b752e4311cee9119a34d606a2883022134d35f99e679b92d7603d5b1 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_mvt.pm3.spice
 *     dd1d04c190d31692e149c9a59f0901a6e9ea2666e43f842178d329ec840ccb8d $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8.pm3.spice
 *     ca52edda038b4cf56f39c9a6335d91bccabb4a3b12b6f98895060c4b37d68a98 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8__mismatch.corner.spice
 *     b3eca56bef28f3478720070144fd6d9a96dfeba2f8929033958f6debb54d31d2 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_b.pm3.spice
 *     b0d63e167d520cf29ca61039c4de84c43a678ada8ce73c4678d81fee7dcc553b $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_b__ff.corner.spice
 *     0bb1e7a3df76f120ba9b3afaaf125eab8c7c112d9fe0f62e0759ac0cd0c4626f $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt.pm3.spice
 *     f199d4f4e906ba3939aebe2a06752fd24bc749b61332fcdc5f69d7954b5372b4 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt__mismatch.corner.spice
 *     188171b49208b7c63a8f265d97cc96c73398735610ef05ee9f6d322cbd45a1c7 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt_b.pm3.spice
 *     57a43c568eb7a35c8ffe4fa32a22c9cb0a266318d36d700a675efd820256fe05 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt_b__ff.corner.spice
 *     cc1cd3b324345059e5d21abf48c731ba740ad1d5b7ac073ec015ba2817b8ae1c $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5.pm3.spice
 *     29cf2ce6e1910f3c58dd74300ff330ea918053384a29652db134367c110584bb $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5__mismatch.corner.spice
 *     31414444562c296ec69fa20e871e18f09a796417d6fa268027f7196c12ac64ef $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5_b.pm3.spice
 *     57f151000b60dc65cfeab38fd8929dc4db983a94534b7c524a1f1009bb007de6 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5_b__ff.corner.spice
 *     089d6c9a4cc5fc7aa4cc2da6ed62fe843cdc4e387faa92efb59f7681c5d785b7 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8.pm3.spice
 *     329b992466fa736b42ee32d5f15fc163410f7745bc57a9aa57a77bb732dfaaab $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8__mismatch.corner.spice
 *     e5ed14af71ad71967109753d727cf47125a8d5f3b049f130cf9201aac8625e3c $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_b.pm3.spice
 *     41c98373171935548b2e28c548d63a0e68aa79761956b2e388dcfba7e164652b $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_b__ff.corner.spice
 *     c1994983307665666126446655157fc4cf458a5e43b464bd74e1a12e6e9b790c $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_mvt.pm3.spice
 *     98813f397c0c0a4b77fa8c238051cb22521ea3a062c16720af844efcec54b74f $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_mvt__ff_discrete.corner.spice
 *     4be07e841b5c0e6534c25b823133aaa1b9f9689afdd780b66305e82a4460f636 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_mvt__mismatch.corner.spice
 *     db1157e340dc49953c09693d25f3c5a34782120c3d69c29a45ec118f41937cfe $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__ff.pm3.spice
 *     ebda8ffaa57a68df4b9e467b927ba95515c2a802a01458d67affca3da177c4f1 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice
 *     634af21934ab8f0838888ca695fea99b73b23136b5dc998a68c8bd40cf837f11 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch.pm3.spice
 *     2fa340dc33350ac2aefedccc380019570a23ac0ad03d269817f8c8ac21cf9749 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch__mismatch.corner.spice
 *     065c3a36cd891edc4cba6f8c6fe5d1318a103e90cb4c3a0c02d20b06abfe3256 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass.pm3.spice
 *     6211325195acde110081a7ebe0485df31921a5185a9d2147f5e616e1985aec55 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass__mismatch.corner.spice
 *     484f90f58677ce58e6cf0a46513275618ec61369aef7b684bd7b12c8ef56a2c0 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_flash.pm3.spice
 *     3e1ac9dc32bad9a21b4ca34bc3c9d3d3f63f0458feed4b74a3ee30126c5faebc $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_flash__mismatch.corner.spice
 *     a19185ab805a9bb542c911fc9e3184406b8b173c8f49caa52beaa09a83ba466b $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_lvt.pm3.spice
 *     c4e3d962522f9e96a75dd18bf19b8622d4d97f28868fc4a3f58bf96ffa42289d $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_lvt__ff.corner.spice
 *     98e520ba81735b17e1ace07589932a2faeba70edbacb688542299b12f8741340 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_01v8_hvt__ff.pm3.spice
 *     bd03b8f948e853b950f409720ccc1012addf109f39f1f69511d821237d4a60b0 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice
 *     a71d8e707ff90f4ee23cfe84c1c660f6c50609ce320c3602573bb646ac510978 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch.pm3.spice
 *     8538ce99191b69de8bf38dc87eab0366245322ade8501908c21fb74496219430 $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch__mismatch.corner.spice
 *     dddf98199f127049c8f4386ee3e2e173a9098d0a4916be93055eb394d2a4555d $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
 *     c31dc25abbb8948f2cbc0173e2dcd6eeaabb621d8d3aa7f017c15a89486293df $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
 *     afdcf7595bee58671b42d06647dc525da132e03d0891589d86af296f93bdaebf $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
 *     18be82d04a5a300410475eda3bb4f569b2fe092d9accdc4215ec7179b1894f18 $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
 *     ac9df6f40a23e46d0aa65268e3006915e6da4e398017b562afbd17ce1d9e171f $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
 *     d406fec360a7a35e473b7ce260c5b5f0ad75c95faa26d1d24fb2aa32d2f1ae6f $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
 *     74a1f0933e3220061816ba11b15a2192760a1c95e250e67ffd1bde6b8a5e5ae9 $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
 *     b02aa2816444bc5f2c053c7ed35f178c344d03db914082df7c8556a4380aaf3e $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
 *     bc2401ac75547b56a48cf11c1ab5dedb37c72d518a8ef3d5abf5d2cdea083be6 $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
 *     21ee7816c26f8ad057ad5eecc2e0b6de35c6e7a4b679e7effaac1cb83c967873 $PDK_ROOT/sky130A/libs.tech/combined/corners/all.spice
 *     3f83bee66d423b53f6b13ea36be823be92d3d89d8c20e8cbe6e766789c5ec0f2 $PDK_ROOT/sky130A/libs.tech/combined/corners/ff.spice
 *     7bdaa5db3c74ffde5fd67de6be8bcf9f75a23ed6f76eabacb4d92603a0ff4230 $PDK_ROOT/sky130A/libs.tech/combined/corners/ff/legacy.spice
 *     7148e3899bf333f33589cdb1e76770b4dbc1e093ec5d73b09480d84cf2edab8d $PDK_ROOT/sky130A/libs.tech/combined/corners/ff/nonfet.spice
 *     393419a64b47329dcfc74d6c4a3fb40a477777266828b45274772dcc735480f8 $PDK_ROOT/sky130A/libs.tech/combined/corners/ff/rf.spice
 *     3f6580d1d5c7997a747964fee6e145dddfc2aaa66d18e0707fe76972a436f127 $PDK_ROOT/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
 *     824e6e0c321f3c8be8d6d61b343124bff1b52f692354b73b542d37df5b208cbf $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
 *     8857d79fd6ff76382e41703fa80608c3ec580ed93bf5dc21a82b4438cb0891f7 $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
 *     818e82fe6cd34020f2871fc527a9b1b264633ea9d77a03a98e78325acba8ba02 $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp.model.spice
 *     7daca9f9743d93a489160eaba60c56bae4bd943a11f2cb08126459cdaea42972 $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp_only_mos.model.spice
 *     80cf9e98c6d05ff23f90312be6cd93c0ad3f83035ec685949ff70d0ad008f371 $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp_only_p.model.spice
 *     ec9f9f3796d17696cff4867e62b9d83c2be6564b94f2a62ca4cece1684949cef $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp_only_pq.model.spice
 *     6fdcd3241206ee569767c2056d29c26e8b6deb63680c84ab3368aa3f3fc5c5c4 $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice
 *     c1c0e4950016db2cf5fb1ad3fbf4e1adcdefa8a0c02b75747114de0e87d63a8b $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
 *     8a4c2d8b90947a09aa671c7336345c3d26f72d668991ef9034e7c003a34d8873 $PDK_ROOT/sky130A/libs.tech/combined/sonos_e/begin_of_life/mm.spice
 *     051c18598854776f43ec7194503d4d8046e768ac78d3a0012c6ef697e6de0a8b $PDK_ROOT/sky130A/libs.tech/combined/sonos_p/begin_of_life/mm.spice
 *     dc53f29a70cedb7857cb7f625984c4ff147b5df7f6ab436606ca5de1391ba3ca all model files
 *   cell netlists (SHA-256)
 *     3fd918d7fcf85f338612c598f83ec825d9e3dd551506fb9b02d51d5fb32c0ac3 a2111oi_0 build/extracted/sky130_fd_sc_hd__a2111oi_0.spice
 *     a675fd64d444d656d2045adb8756736badd66a177ebf7e76e63851cc92badb40 buf_1 build/extracted/sky130_fd_sc_hd__buf_1.spice
 *     e74836c4bab31d54b625b41b1b0bb9c8e94fc99fa153a537942b92782aab8207 ebufn_2 build/extracted/sky130_fd_sc_hd__ebufn_2.spice
 *     fc67019bab3f377492566765d2d1dc43d1e072ec5ff25254b2ce08f3c261af51 ebufn_8 build/extracted/sky130_fd_sc_hd__ebufn_8.spice
 *     97aaa61e89c9efdb0e69aea170de12db98fb05bcb9c6292da9f80a3c8d7a6553 einvp_1 build/extracted/sky130_fd_sc_hd__einvp_1.spice
 *     8e4de3bcf5975b5171ca564323786a20d456de485e347820e2af1cae6eeea6d0 inv_1 build/extracted/sky130_fd_sc_hd__inv_1.spice
 *     b87aeff8003200ecfb57a85af4a85c6ff1955af3072d72b09047313bb12809ef nand2_1 build/extracted/sky130_fd_sc_hd__nand2_1.spice
 *     3c17359db8a5b7caa2d4b8127a8d26b53d5599698bc96e56887ae4b6a63b5edb nand3_1 build/extracted/sky130_fd_sc_hd__nand3_1.spice
 *     9dee9f845c053df23eb644c8be56badd08cec9876ff2dc17c0a1bbd4f0d95be5 nor4_1 build/extracted/sky130_fd_sc_hd__nor4_1.spice
 *   deck templates (SHA-256)
 *     8ef6f3d0a8698956333ff58539154dafbca82e6ddd86815eee4114c8aef4b71b fixture.sp
 *   kit Liberty header e6dae2330073550c49c3d6753b5e76f670aa18a74682fbb9e3ff950b59983968
 *   bench sources e52abda34167baef35c1531100520abca87804a65ec450d140d1ae9d15a55e79
 *   measurement sources 62e9d2ff29effbb47ed9798f53bd575b58aee58e56bb9a3f864fc6021756545f
 */
library ("ugli_sky130_fd_sc_hd__ff_n40C_1v95") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.95;
    nom_temperature : -40;
    operating_conditions ("ff_n40C_1v95") {
        process : 1;
        voltage : 1.95;
        temperature : -40;
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("VPWR", 1.95);
    voltage_map ("VPB", 1.95);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0192088180, 0.0384176350", \
            "0.0000000000, 0.0442774400, 0.0885548810", \
            "0.0000000000, 0.1020620700, 0.2041241500", \
            "0.0000000000, 0.2352590100, 0.4705180100", \
            "0.0000000000, 0.4166666700, 0.8333333300", \
            "0.0000000000, 0.5422856800, 1.0845714000", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    cell ("sky130_fd_sc_hd__nand3_1") {
        area : 5.0048;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002533126252;
            rise_capacitance : 0.002533090549;
            fall_capacitance : 0.002533161954;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002611637651;
            rise_capacitance : 0.002627705683;
            fall_capacitance : 0.002595569619;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.002491599656;
            rise_capacitance : 0.002508405028;
            fall_capacitance : 0.002474794284;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!((A&B)&C))";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("sky130_fd_sc_hd__nor4_1") {
        area : 6.256;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002491766013;
            rise_capacitance : 0.002491746539;
            fall_capacitance : 0.002491785487;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002642890062;
            rise_capacitance : 0.002642860468;
            fall_capacitance : 0.002642919656;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.002730889881;
            rise_capacitance : 0.00273086548;
            fall_capacitance : 0.002730914282;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002584196864;
            rise_capacitance : 0.002584238538;
            fall_capacitance : 0.002584155191;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(((A|B)|C)|D))";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("sky130_fd_sc_hd__a2111oi_0") {
        area : 8.7584;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.002096774108;
            rise_capacitance : 0.002096762785;
            fall_capacitance : 0.00209678543;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.001980881;
            rise_capacitance : 0.001990945822;
            fall_capacitance : 0.001970816177;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.001936725905;
            rise_capacitance : 0.001936718637;
            fall_capacitance : 0.001936733174;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C1") {
            direction : "input";
            capacitance : 0.00216159701;
            rise_capacitance : 0.002161585047;
            fall_capacitance : 0.002161608973;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D1") {
            direction : "input";
            capacitance : 0.002070326929;
            rise_capacitance : 0.00207030622;
            fall_capacitance : 0.002070347638;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!((((A1&A2)|B1)|C1)|D1))";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("sky130_fd_sc_hd__einvp_1") {
        area : 6.256;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002687236836;
            rise_capacitance : 0.00268722203;
            fall_capacitance : 0.002687251643;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("TE") {
            direction : "input";
            capacitance : 0.002875982047;
            rise_capacitance : 0.002913999855;
            fall_capacitance : 0.002837964239;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            three_state : "(!TE)";
            capacitance : 0.002936746357;
            rise_capacitance : 0.003190485896;
            fall_capacitance : 0.002683006818;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 11.2608;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002039190536;
            rise_capacitance : 0.002039200445;
            fall_capacitance : 0.002039180627;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.004220570108;
            rise_capacitance : 0.004220593076;
            fall_capacitance : 0.00422054714;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            capacitance : 0.005123616211;
            rise_capacitance : 0.005512699067;
            fall_capacitance : 0.004734533354;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_8") {
        area : 26.2752;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.004897143729;
            rise_capacitance : 0.004897087491;
            fall_capacitance : 0.004897199966;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.01172961882;
            rise_capacitance : 0.01172943323;
            fall_capacitance : 0.01172980441;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            capacitance : 0.01877035922;
            rise_capacitance : 0.02034823176;
            fall_capacitance : 0.01719248668;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002460772715;
            rise_capacitance : 0.002460762625;
            fall_capacitance : 0.002460782804;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002269742679;
            rise_capacitance : 0.002269730551;
            fall_capacitance : 0.002269754807;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002521465242;
            rise_capacitance : 0.00252147036;
            fall_capacitance : 0.002521460123;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002457088061;
            rise_capacitance : 0.002472719863;
            fall_capacitance : 0.002441456258;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}

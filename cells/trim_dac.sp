.subckt trim_dac iref trim4 trim3 trim2 trim1 trim0 ia1p ia1n ia2p ia2n ia3p ia3n ia4p ia4n ia5p ia5n ias1p ias1n ias2p ias2n ias3p ias3n ias4p ias4n ias5p ias5n ix1p ix1n ix2p ix2n ix3p ix3n ix4p ix4n ix5p ix5n hold vdd vss

* master input, 40 units at 0.25 ua
xmin0 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u ; long unit, about 0.3 v of overdrive for matching
xmin1 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin2 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin3 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin4 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin5 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin6 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin7 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin8 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin9 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin10 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin11 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin12 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin13 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin14 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin15 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin16 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin17 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin18 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin19 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin20 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin21 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin22 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin23 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin24 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin25 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin26 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin27 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin28 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin29 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin30 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin31 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin32 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin33 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin34 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin35 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin36 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin37 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin38 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmin39 iref iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u

* fixed 36 units, switches held on to match the bits
xmf0 df0 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf0 sum vdd df0 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u ; on-state twin of the bit switches
xmf1 df1 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf1 sum vdd df1 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf2 df2 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf2 sum vdd df2 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf3 df3 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf3 sum vdd df3 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf4 df4 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf4 sum vdd df4 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf5 df5 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf5 sum vdd df5 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf6 df6 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf6 sum vdd df6 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf7 df7 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf7 sum vdd df7 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf8 df8 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf8 sum vdd df8 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf9 df9 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf9 sum vdd df9 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf10 df10 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf10 sum vdd df10 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf11 df11 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf11 sum vdd df11 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf12 df12 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf12 sum vdd df12 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf13 df13 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf13 sum vdd df13 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf14 df14 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf14 sum vdd df14 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf15 df15 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf15 sum vdd df15 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf16 df16 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf16 sum vdd df16 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf17 df17 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf17 sum vdd df17 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf18 df18 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf18 sum vdd df18 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf19 df19 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf19 sum vdd df19 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf20 df20 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf20 sum vdd df20 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf21 df21 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf21 sum vdd df21 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf22 df22 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf22 sum vdd df22 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf23 df23 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf23 sum vdd df23 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf24 df24 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf24 sum vdd df24 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf25 df25 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf25 sum vdd df25 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf26 df26 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf26 sum vdd df26 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf27 df27 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf27 sum vdd df27 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf28 df28 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf28 sum vdd df28 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf29 df29 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf29 sum vdd df29 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf30 df30 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf30 sum vdd df30 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf31 df31 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf31 sum vdd df31 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf32 df32 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf32 sum vdd df32 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf33 df33 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf33 sum vdd df33 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf34 df34 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf34 sum vdd df34 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmf35 df35 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsf35 sum vdd df35 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u

* bit 4, 16 units
xmb4_0 db4_0 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb4_0 sum trim4 db4_0 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb4_0 db4_0 trim4 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u ; steers an off unit to vdd, so its drain never floats and the master settles at once on a code change
xmb4_1 db4_1 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb4_1 sum trim4 db4_1 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb4_1 db4_1 trim4 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb4_2 db4_2 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb4_2 sum trim4 db4_2 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb4_2 db4_2 trim4 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb4_3 db4_3 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb4_3 sum trim4 db4_3 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb4_3 db4_3 trim4 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb4_4 db4_4 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb4_4 sum trim4 db4_4 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb4_4 db4_4 trim4 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb4_5 db4_5 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb4_5 sum trim4 db4_5 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb4_5 db4_5 trim4 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb4_6 db4_6 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb4_6 sum trim4 db4_6 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb4_6 db4_6 trim4 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb4_7 db4_7 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb4_7 sum trim4 db4_7 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb4_7 db4_7 trim4 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb4_8 db4_8 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb4_8 sum trim4 db4_8 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb4_8 db4_8 trim4 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb4_9 db4_9 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb4_9 sum trim4 db4_9 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb4_9 db4_9 trim4 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb4_10 db4_10 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb4_10 sum trim4 db4_10 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb4_10 db4_10 trim4 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb4_11 db4_11 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb4_11 sum trim4 db4_11 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb4_11 db4_11 trim4 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb4_12 db4_12 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb4_12 sum trim4 db4_12 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb4_12 db4_12 trim4 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb4_13 db4_13 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb4_13 sum trim4 db4_13 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb4_13 db4_13 trim4 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb4_14 db4_14 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb4_14 sum trim4 db4_14 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb4_14 db4_14 trim4 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb4_15 db4_15 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb4_15 sum trim4 db4_15 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb4_15 db4_15 trim4 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u

* bit 3, 8 units
xmb3_0 db3_0 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb3_0 sum trim3 db3_0 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb3_0 db3_0 trim3 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb3_1 db3_1 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb3_1 sum trim3 db3_1 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb3_1 db3_1 trim3 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb3_2 db3_2 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb3_2 sum trim3 db3_2 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb3_2 db3_2 trim3 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb3_3 db3_3 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb3_3 sum trim3 db3_3 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb3_3 db3_3 trim3 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb3_4 db3_4 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb3_4 sum trim3 db3_4 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb3_4 db3_4 trim3 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb3_5 db3_5 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb3_5 sum trim3 db3_5 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb3_5 db3_5 trim3 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb3_6 db3_6 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb3_6 sum trim3 db3_6 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb3_6 db3_6 trim3 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb3_7 db3_7 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb3_7 sum trim3 db3_7 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb3_7 db3_7 trim3 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u

* bit 2, 4 units
xmb2_0 db2_0 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb2_0 sum trim2 db2_0 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb2_0 db2_0 trim2 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb2_1 db2_1 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb2_1 sum trim2 db2_1 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb2_1 db2_1 trim2 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb2_2 db2_2 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb2_2 sum trim2 db2_2 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb2_2 db2_2 trim2 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb2_3 db2_3 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb2_3 sum trim2 db2_3 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb2_3 db2_3 trim2 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u

* bit 1, 2 units
xmb1_0 db1_0 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb1_0 sum trim1 db1_0 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb1_0 db1_0 trim1 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xmb1_1 db1_1 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb1_1 sum trim1 db1_1 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb1_1 db1_1 trim1 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u

* bit 0, 1 unit
xmb0_0 db0_0 iref vss vss sg13_hv_nmos w=0.6u l=8u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xsb0_0 sum trim0 db0_0 vss sg13_hv_nmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xdb0_0 db0_0 trim0 vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u

* master pmos
xmpm sum sum vdd vdd sg13_hv_pmos w=42u l=10u ng=42 as=16.8p ad=16.8p ps=84.8u pd=84.8u ; diode, gate shared by every i_a source; 42 fingers against 44 in the copies lift every output by 5% towards the junction capacitance at each 5 pf node

* degenerated mirror, fed by its own 11-finger copy of the master
xmpd nd sum vdd vdd sg13_hv_pmos w=11u l=10u ng=11 as=4.4p ad=4.4p ps=22.8u pd=22.8u
xmnd nd nd snd vss sg13_hv_nmos w=11u l=8u ng=11 as=4.4p ad=4.4p ps=22.8u pd=22.8u
xrnd snd vss vss rppd w=0.5u l=140.1u b=0 $ 0.25 v at code 16

* degenerated source diode
xmns ns nd sns vss sg13_hv_nmos w=11u l=8u ng=11 as=4.4p ad=4.4p ps=22.8u pd=22.8u
xrns sns vss vss rppd w=0.5u l=140.1u b=0
xmps ns ns sps vdd sg13_hv_pmos w=11u l=10u ng=11 as=4.4p ad=4.4p ps=22.8u pd=22.8u
xrps vdd sps vss rppd w=0.5u l=224.2u b=0 $ 0.4 v at code 16

* i_a sources into the two-vbe nodes, degenerated by the same 0.4 v
* the shared diode's noise is common to both halves and cancels in the difference
xia1p ia1p ns sa1p vdd sg13_hv_pmos w=126u l=10u ng=126 as=50.4p ad=50.4p ps=252.8u pd=252.8u
xrsa1p vdd sa1p vss rppd w=2u l=78.3u b=0
xia1n ia1n ns sa1n vdd sg13_hv_pmos w=126u l=10u ng=126 as=50.4p ad=50.4p ps=252.8u pd=252.8u
xrsa1n vdd sa1n vss rppd w=2u l=78.3u b=0
xia2p ia2p ns sa2p vdd sg13_hv_pmos w=42u l=10u ng=42 as=16.8p ad=16.8p ps=84.8u pd=84.8u
xrsa2p vdd sa2p vss rppd w=1u l=117.4u b=0
xia2n ia2n ns sa2n vdd sg13_hv_pmos w=42u l=10u ng=42 as=16.8p ad=16.8p ps=84.8u pd=84.8u
xrsa2n vdd sa2n vss rppd w=1u l=117.4u b=0
xia3p ia3p ns sa3p vdd sg13_hv_pmos w=13u l=10u ng=13 as=5.2p ad=5.2p ps=26.8u pd=26.8u
xrsa3p vdd sa3p vss rppd w=0.5u l=189.7u b=0
xia3n ia3n ns sa3n vdd sg13_hv_pmos w=13u l=10u ng=13 as=5.2p ad=5.2p ps=26.8u pd=26.8u
xrsa3n vdd sa3n vss rppd w=0.5u l=189.7u b=0
xia4p ia4p ns sa4p vdd sg13_hv_pmos w=16u l=10u ng=16 as=6.4p ad=6.4p ps=32.8u pd=32.8u
xrsa4p vdd sa4p vss rppd w=0.5u l=154.2u b=0
xia4n ia4n ns sa4n vdd sg13_hv_pmos w=16u l=10u ng=16 as=6.4p ad=6.4p ps=32.8u pd=32.8u
xrsa4n vdd sa4n vss rppd w=0.5u l=154.2u b=0
xia5p ia5p ns sa5p vdd sg13_hv_pmos w=16u l=10u ng=16 as=6.4p ad=6.4p ps=32.8u pd=32.8u
xrsa5p vdd sa5p vss rppd w=0.5u l=154.2u b=0
xia5n ia5n ns sa5n vdd sg13_hv_pmos w=16u l=10u ng=16 as=6.4p ad=6.4p ps=32.8u pd=32.8u
xrsa5n vdd sa5n vss rppd w=0.5u l=154.2u b=0

* hold stays high until the sinks, which follow the sources, carry about 70% of their current
xmhp hold ns shp vdd sg13_hv_pmos w=9u l=10u ng=9 as=3.6p ad=3.6p ps=18.8u pd=18.8u ; nine source fingers against a stage 3 sink
xrhp vdd shp vss rppd w=0.5u l=274u b=0
xmhn hold nk shn vss sg13_hv_nmos w=13u l=8u ng=13 as=5.2p ad=5.2p ps=26.8u pd=26.8u ; replica of a stage 3 sink
xrhn shn vss vss rppd w=0.5u l=118.6u b=0
xmhu hold vss vdd vdd sg13_hv_pmos w=0.3u l=120u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u ; holds while neither side conducts
xchu vdd hold cap_cmim w=10u l=10u ; lifts hold with a fast supply edge, ahead of the pull-up

* degenerated sink diode, fed from the source diode
* the sinks follow the sources when the supply comes up, so no integrator input is drawn down
* while its i_a source is still off
xmpk nk ns spk vdd sg13_hv_pmos w=11u l=10u ng=11 as=4.4p ad=4.4p ps=22.8u pd=22.8u ; same unit and drop as the source diode
xrpk vdd spk vss rppd w=0.5u l=224.9u b=0 ; 0.7 um over the source diode's, because this copy runs at 0.4 v more vsd
xmnk nk nk snk vss sg13_hv_nmos w=11u l=8u ng=11 as=4.4p ad=4.4p ps=22.8u pd=22.8u
xrnk snk vss vss rppd w=0.5u l=140.1u b=0 $ 0.25 v at code 16, the degeneration sets the ratios and cuts the sink noise

* i_a sinks at the integrator inputs, each degenerated by the same 0.25 v
* fingers 126:42:13:16:16 set b_k s_k / a_k for node scales 3, 2, 1, 1, 1 and input ratios a_4 = 1/2, a_5 = 1/4
xias1p ias1p nk sk1p vss sg13_hv_nmos w=126u l=8u ng=126 as=50.4p ad=50.4p ps=252.8u pd=252.8u
xrsk1p sk1p vss vss rppd w=2u l=48.9u b=0
xias1n ias1n nk sk1n vss sg13_hv_nmos w=126u l=8u ng=126 as=50.4p ad=50.4p ps=252.8u pd=252.8u
xrsk1n sk1n vss vss rppd w=2u l=48.9u b=0
xias2p ias2p nk sk2p vss sg13_hv_nmos w=42u l=8u ng=42 as=16.8p ad=16.8p ps=84.8u pd=84.8u
xrsk2p sk2p vss vss rppd w=1u l=73.4u b=0
xias2n ias2n nk sk2n vss sg13_hv_nmos w=42u l=8u ng=42 as=16.8p ad=16.8p ps=84.8u pd=84.8u
xrsk2n sk2n vss vss rppd w=1u l=73.4u b=0
xias3p ias3p nk sk3p vss sg13_hv_nmos w=13u l=8u ng=13 as=5.2p ad=5.2p ps=26.8u pd=26.8u
xrsk3p sk3p vss vss rppd w=0.5u l=118.6u b=0
xias3n ias3n nk sk3n vss sg13_hv_nmos w=13u l=8u ng=13 as=5.2p ad=5.2p ps=26.8u pd=26.8u
xrsk3n sk3n vss vss rppd w=0.5u l=118.6u b=0
xias4p ias4p nk sk4p vss sg13_hv_nmos w=16u l=8u ng=16 as=6.4p ad=6.4p ps=32.8u pd=32.8u
xrsk4p sk4p vss vss rppd w=0.5u l=96.3u b=0
xias4n ias4n nk sk4n vss sg13_hv_nmos w=16u l=8u ng=16 as=6.4p ad=6.4p ps=32.8u pd=32.8u
xrsk4n sk4n vss vss rppd w=0.5u l=96.3u b=0
xias5p ias5p nk sk5p vss sg13_hv_nmos w=16u l=8u ng=16 as=6.4p ad=6.4p ps=32.8u pd=32.8u
xrsk5p sk5p vss vss rppd w=0.5u l=96.3u b=0
xias5n ias5n nk sk5n vss sg13_hv_nmos w=16u l=8u ng=16 as=6.4p ad=6.4p ps=32.8u pd=32.8u
xrsk5n sk5n vss vss rppd w=0.5u l=96.3u b=0

* i_x branch, undegenerated, 4 fingers are enough for one i_x sink finger
xmpf nm sum vdd vdd sg13_hv_pmos w=4u l=10u ng=4 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmnm nm nm vss vss sg13_hv_nmos w=4u l=8u ng=4 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* i_x sources, one sink finger into a 200-finger diode (0.5% of an i_a finger)
* finger counts 33:13:5:8:8 give i_x / i_a of 0.13, 0.15, 0.19, 0.25 and 0.25%, under half of each
* stage's base-current loss, so that every integrator stays lossy at -40 c, where beta is highest
xmnx px nm vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmpx px px vdd vdd sg13_hv_pmos w=200u l=10u ng=200 as=80p ad=80p ps=400.8u pd=400.8u
xix1p ix1p px vdd vdd sg13_hv_pmos w=33u l=10u ng=33 as=13.2p ad=13.2p ps=66.8u pd=66.8u
xix1n ix1n px vdd vdd sg13_hv_pmos w=33u l=10u ng=33 as=13.2p ad=13.2p ps=66.8u pd=66.8u
xix2p ix2p px vdd vdd sg13_hv_pmos w=13u l=10u ng=13 as=5.2p ad=5.2p ps=26.8u pd=26.8u
xix2n ix2n px vdd vdd sg13_hv_pmos w=13u l=10u ng=13 as=5.2p ad=5.2p ps=26.8u pd=26.8u
xix3p ix3p px vdd vdd sg13_hv_pmos w=5u l=10u ng=5 as=2p ad=2p ps=10.8u pd=10.8u
xix3n ix3n px vdd vdd sg13_hv_pmos w=5u l=10u ng=5 as=2p ad=2p ps=10.8u pd=10.8u
xix4p ix4p px vdd vdd sg13_hv_pmos w=8u l=10u ng=8 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xix4n ix4n px vdd vdd sg13_hv_pmos w=8u l=10u ng=8 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xix5p ix5p px vdd vdd sg13_hv_pmos w=8u l=10u ng=8 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xix5n ix5n px vdd vdd sg13_hv_pmos w=8u l=10u ng=8 as=3.2p ad=3.2p ps=16.8u pd=16.8u

* wire loads
xcwsum sum vss cparasitic c=10f
xcwnm nm vss cparasitic c=10f
xcwnd nd vss cparasitic c=10f
xcwnk nk vss cparasitic c=10f
xcwns ns vss cparasitic c=10f
xcwhold hold vss cparasitic c=10f
xcwpx px vss cparasitic c=10f
xcwiref iref vss cparasitic c=10f
.ends trim_dac

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=nmos
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
template="name=M1 model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X"
}
V {}
S {}
E {}
L 4 5 -20 5 20 {}
L 4 -20 0 0 0 {}
L 4 0 -15 0 15 {}
L 4 5 -15 20 -15 {}
L 4 20 -15 20 -30 {}
L 4 5 15 20 15 {}
L 4 20 15 20 30 {}
L 4 5 0 20 0 {}
P 4 4 12 10 20 15 12 20 12 10 {fill=true}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 25 -28 0 0 0.2 0.2 {}
T {@w / @l x@ng} 25 8 0 0 0.15 0.15 {}

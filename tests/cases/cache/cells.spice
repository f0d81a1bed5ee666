* Inverter
.subckt inv a y vpwr vgnd
mp y a vpwr vpwr pch w=2u l=0.15u
mn y a vgnd vgnd nch w=1u l=0.15u
.ends inv

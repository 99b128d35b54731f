//! Sizer and layout generator for the DPCCII channel filter on sky130A.

pub mod build;
pub mod cdn;
pub mod circuit;
pub mod design;
pub mod device;
pub mod error;
pub mod layout;
pub mod lef;
pub mod netlist;
pub mod ngspice;
pub mod pdk;

pub mod design;
pub mod geom;
pub mod ladder;
pub mod netlist;
pub mod prim;
pub mod stage;
pub mod tech;
pub mod write;

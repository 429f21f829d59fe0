pub mod capacitance;
pub mod combinational;
pub mod disable;
pub mod enable;
pub mod resistance;

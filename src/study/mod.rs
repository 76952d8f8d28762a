pub mod nbti_gates;

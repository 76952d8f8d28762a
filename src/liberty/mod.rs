mod edit;
mod expr;
mod merge;
mod model;
mod parser;
mod rename;
mod table;
mod units;
mod writer;

pub use edit::{RoundTrip, first_difference, round_trip, subset};
pub use expr::{Dialect, Expression, Node, Operator};
pub use merge::{MergeInput, merge, merge_files, split_input};
pub use model::{Group, Item, Value};
pub use parser::{ParseError, parse_file, parse_str};
pub use rename::{Rename, rename_cell_pin, rename_pin, rename_pin_counted};
pub use table::{Table, cell_area, parse_float_list, table_grid};
pub use units::{Conventions, Units, conventions, units};
pub use writer::{format_number, write_library};

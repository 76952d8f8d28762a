use std::collections::BTreeSet;

use anyhow::{Result, bail};

/// Cover search budget, in candidate covers examined.
pub(crate) const COVER_LIMIT: u64 = 1_000_000;

/// A product term: `care` marks the inputs that appear, `value` their polarity.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub(crate) struct Cube {
    pub care: u32,
    pub value: u32,
}

impl Cube {
    fn covers(&self, minterm: u32) -> bool {
        minterm & self.care == self.value
    }

    fn literals(&self) -> u32 {
        self.care.count_ones()
    }
}

/// Bit of input `position` out of `count` in a minterm, first input most significant.
pub(crate) fn input_bit(count: usize, position: usize) -> u32 {
    1 << (count - 1 - position)
}

/// Minimum sum of products of `on`, free to cover `dont_care`: fewest terms, then fewest
/// literals, ties going to the first cover in prime order. Also returns the number of
/// candidate covers examined.
pub(crate) fn minimise(
    count: usize,
    on: &[u32],
    dont_care: &[u32],
    limit: u64,
) -> Result<(Vec<Cube>, u64)> {
    if on.is_empty() {
        return Ok((Vec::new(), 0));
    }
    let all = if count == 32 {
        u32::MAX
    } else {
        (1u32 << count) - 1
    };

    // prime implicants
    let mut current: BTreeSet<Cube> = on
        .iter()
        .chain(dont_care)
        .map(|&minterm| Cube {
            care: all,
            value: minterm,
        })
        .collect();
    let mut primes: BTreeSet<Cube> = BTreeSet::new();
    while !current.is_empty() {
        let mut merged: BTreeSet<Cube> = BTreeSet::new();
        let mut used: BTreeSet<Cube> = BTreeSet::new();
        let cubes: Vec<Cube> = current.iter().copied().collect();
        for (position, a) in cubes.iter().enumerate() {
            for b in &cubes[position + 1..] {
                let difference = a.value ^ b.value;
                if a.care == b.care && difference.count_ones() == 1 {
                    merged.insert(Cube {
                        care: a.care & !difference,
                        value: a.value & !difference,
                    });
                    used.insert(*a);
                    used.insert(*b);
                }
            }
        }
        primes.extend(current.difference(&used).copied());
        current = merged;
    }
    let primes: Vec<Cube> = primes
        .into_iter()
        .filter(|prime| on.iter().any(|&minterm| prime.covers(minterm)))
        .collect();

    // essential primes
    let mut chosen: Vec<Cube> = Vec::new();
    for &minterm in on {
        let covering: Vec<&Cube> = primes
            .iter()
            .filter(|prime| prime.covers(minterm))
            .collect();
        if covering.len() == 1 && !chosen.contains(covering[0]) {
            chosen.push(*covering[0]);
        }
    }
    let remaining: Vec<u32> = on
        .iter()
        .copied()
        .filter(|&minterm| !chosen.iter().any(|cube| cube.covers(minterm)))
        .collect();
    let candidates: Vec<Cube> = primes
        .iter()
        .copied()
        .filter(|prime| !chosen.contains(prime))
        .collect();

    // smallest cover of the rest, by size then literal count
    let mut examined = 0u64;
    if !remaining.is_empty() {
        let mut best: Option<(u32, Vec<usize>)> = None;
        for size in 1..=candidates.len() {
            let mut picks: Vec<usize> = (0..size).collect();
            loop {
                examined += 1;
                if examined > limit {
                    bail!("minimisation needs more than {limit} candidate covers");
                }
                let covered = remaining
                    .iter()
                    .all(|&minterm| picks.iter().any(|&pick| candidates[pick].covers(minterm)));
                if covered {
                    let literals = picks.iter().map(|&pick| candidates[pick].literals()).sum();
                    if best.as_ref().is_none_or(|(least, _)| literals < *least) {
                        best = Some((literals, picks.clone()));
                    }
                }
                if !next_combination(&mut picks, candidates.len()) {
                    break;
                }
            }
            if best.is_some() {
                break;
            }
        }
        let Some((_, picks)) = best else {
            bail!("prime implicants do not cover the on-set");
        };
        chosen.extend(picks.into_iter().map(|pick| candidates[pick]));
    }

    Ok((chosen, examined))
}

fn next_combination(picks: &mut [usize], total: usize) -> bool {
    let size = picks.len();
    for slot in (0..size).rev() {
        if picks[slot] < total - size + slot {
            picks[slot] += 1;
            for following in slot + 1..size {
                picks[following] = picks[following - 1] + 1;
            }
            return true;
        }
    }
    false
}

/// Liberty text of a cover, terms in input order (`(!A0&!S) | (!A1&S)`).
pub(crate) fn format(cubes: &[Cube], inputs: &[String]) -> String {
    let count = inputs.len();
    if cubes.is_empty() {
        return "0".to_string();
    }
    if cubes.iter().any(|cube| cube.care == 0) {
        return "1".to_string();
    }

    // order key per input: negated, true, absent
    let key = |cube: &Cube| -> Vec<u8> {
        (0..count)
            .map(|position| {
                let bit = input_bit(count, position);
                match (cube.care & bit != 0, cube.value & bit != 0) {
                    (true, false) => 0,
                    (true, true) => 1,
                    (false, _) => 2,
                }
            })
            .collect()
    };
    let mut ordered: Vec<&Cube> = cubes.iter().collect();
    ordered.sort_by_key(|cube| key(cube));

    let terms: Vec<String> = ordered
        .iter()
        .map(|cube| {
            (0..count)
                .filter(|&position| cube.care & input_bit(count, position) != 0)
                .map(|position| {
                    let negated = cube.value & input_bit(count, position) == 0;
                    format!("{}{}", if negated { "!" } else { "" }, inputs[position])
                })
                .collect::<Vec<_>>()
                .join("&")
        })
        .collect();
    if terms.len() == 1 {
        return terms[0].clone();
    }
    terms
        .iter()
        .zip(&ordered)
        .map(|(term, cube)| {
            if cube.literals() > 1 {
                format!("({term})")
            } else {
                term.clone()
            }
        })
        .collect::<Vec<_>>()
        .join(" | ")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn evaluate(cubes: &[Cube], minterm: u32) -> bool {
        cubes.iter().any(|cube| cube.covers(minterm))
    }

    #[test]
    fn mux_drops_the_consensus_term() {
        // Y = !(S ? A1 : A0), inputs A0 A1 S
        let on: Vec<u32> = (0..8)
            .filter(|m| if m & 1 == 0 { m & 4 == 0 } else { m & 2 == 0 })
            .collect();
        let cover = minimise(3, &on, &[], COVER_LIMIT).unwrap();
        assert_eq!(
            format(&cover.0, &names(&["A0", "A1", "S"])),
            "(!A0&!S) | (!A1&S)"
        );
    }

    #[test]
    fn dont_cares_widen_the_term() {
        // on A=0 TE_B=0, dont care at TE_B=1
        let cover = minimise(2, &[0b00], &[0b01, 0b11], COVER_LIMIT).unwrap();
        assert_eq!(format(&cover.0, &names(&["A", "TE_B"])), "!A");
    }

    #[test]
    fn constants() {
        let inputs = names(&["A", "B"]);
        assert_eq!(
            format(&minimise(2, &[], &[0, 1], COVER_LIMIT).unwrap().0, &inputs),
            "0"
        );
        assert_eq!(
            format(
                &minimise(2, &[0, 1, 2, 3], &[], COVER_LIMIT).unwrap().0,
                &inputs
            ),
            "1"
        );
        assert_eq!(
            format(
                &minimise(2, &[1], &[0, 2, 3], COVER_LIMIT).unwrap().0,
                &inputs
            ),
            "1"
        );
    }

    // cyclic core with no essential prime: six primes, minimum cover of three
    const CYCLIC: [u32; 6] = [0, 1, 2, 5, 6, 7];

    #[test]
    fn cyclic_core_minimum_cover() {
        let cover = minimise(3, &CYCLIC, &[], COVER_LIMIT).unwrap();
        assert_eq!(cover.0.len(), 3);
        for minterm in 0..8 {
            assert_eq!(
                evaluate(&cover.0, minterm),
                CYCLIC.contains(&minterm),
                "{minterm}"
            );
        }
    }

    #[test]
    fn cover_limit_edge() {
        let needed = minimise(3, &CYCLIC, &[], COVER_LIMIT).unwrap().1;
        assert!(needed > 1);
        assert!(minimise(3, &CYCLIC, &[], needed).is_ok());
        let error = minimise(3, &CYCLIC, &[], needed - 1).err().unwrap();
        assert!(error.to_string().contains("candidate covers"), "{error}");
    }

    #[test]
    fn fewer_literals_win_in_either_prime_order() {
        let inputs = names(&["A", "B", "C"]);

        // the two-literal prime !B&!C sorts before the one-literal prime !A
        let cover = minimise(3, &[0b000], &[0b001, 0b010, 0b011, 0b100], COVER_LIMIT).unwrap();
        assert_eq!(format(&cover.0, &inputs), "!A");

        // the one-literal prime !C sorts before the two-literal prime !A&!B
        let cover = minimise(3, &[0b000], &[0b001, 0b010, 0b100, 0b110], COVER_LIMIT).unwrap();
        assert_eq!(format(&cover.0, &inputs), "!C");
    }
}

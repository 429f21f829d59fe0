use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};

/// A module of the tree by its path from the crate root, such as `simulate::bench`.
type Module = Vec<String>;

struct Tree {
    root: PathBuf,
    /// every declared module, with its place in its parent's declaration order
    order: BTreeMap<Module, usize>,
    /// modules that are files of code, with the file
    files: BTreeMap<Module, PathBuf>,
    /// mod.rs files that hold more than declarations
    notes: Vec<String>,
}

fn name(module: &[String]) -> String {
    if module.is_empty() {
        "crate".to_string()
    } else {
        module.join("::")
    }
}

// source text

/// The text with comments, strings and character literals blanked, so that only code is left.
/// Line breaks are kept, so that positions still give line numbers.
fn code_of(text: &str) -> Result<String, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut out = String::with_capacity(text.len());
    let mut i = 0;
    let blank = |c: char| if c == '\n' { '\n' } else { ' ' };
    while i < chars.len() {
        let c = chars[i];
        let next = chars.get(i + 1).copied();
        if c == '/' && next == Some('/') {
            while i < chars.len() && chars[i] != '\n' {
                out.push(' ');
                i += 1;
            }
        } else if c == '/' && next == Some('*') {
            let mut depth = 0;
            loop {
                if i >= chars.len() {
                    return Err("a block comment is not closed".to_string());
                }
                if chars[i] == '/' && chars.get(i + 1) == Some(&'*') {
                    depth += 1;
                    out.push_str("  ");
                    i += 2;
                } else if chars[i] == '*' && chars.get(i + 1) == Some(&'/') {
                    depth -= 1;
                    out.push_str("  ");
                    i += 2;
                    if depth == 0 {
                        break;
                    }
                } else {
                    out.push(blank(chars[i]));
                    i += 1;
                }
            }
        } else if (c == 'r' || (c == 'b' && next == Some('r')))
            && !chars[..i].last().is_some_and(|p| p.is_alphanumeric() || *p == '_')
            && {
                let start = if c == 'b' { i + 2 } else { i + 1 };
                let hashes = chars[start..].iter().take_while(|h| **h == '#').count();
                chars.get(start + hashes) == Some(&'"')
            }
        {
            // raw string
            let start = if c == 'b' { i + 2 } else { i + 1 };
            let hashes = chars[start..].iter().take_while(|h| **h == '#').count();
            let close: String = std::iter::once('"').chain(std::iter::repeat('#').take(hashes)).collect();
            let body = start + hashes + 1;
            let rest: String = chars[body..].iter().collect();
            let end = rest.find(&close).ok_or("a raw string is not closed")?;
            let length = rest[..end].chars().count();
            for p in &chars[i..body + length + close.len()] {
                out.push(blank(*p));
            }
            i = body + length + close.len();
        } else if c == '"' {
            out.push(' ');
            i += 1;
            loop {
                match chars.get(i) {
                    None => return Err("a string is not closed".to_string()),
                    Some('\\') => {
                        out.push(' ');
                        if let Some(escaped) = chars.get(i + 1) {
                            out.push(blank(*escaped));
                        }
                        i += 2;
                    }
                    Some('"') => {
                        out.push(' ');
                        i += 1;
                        break;
                    }
                    Some(other) => {
                        out.push(blank(*other));
                        i += 1;
                    }
                }
            }
        } else if c == '\'' {
            // a character literal, or else a lifetime
            let length = match (next, chars.get(i + 2), chars.get(i + 3)) {
                (Some('\\'), _, _) => chars[i + 2..].iter().position(|q| *q == '\'').map(|end| end + 3),
                (Some(_), Some('\''), _) => Some(3),
                _ => None,
            };
            match length {
                Some(length) => {
                    out.extend(std::iter::repeat(' ').take(length));
                    i += length;
                }
                None => {
                    out.push(c);
                    i += 1;
                }
            }
        } else {
            out.push(c);
            i += 1;
        }
    }
    Ok(out)
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Path,
    Punct(char),
}

/// Words, `::` and single punctuation, each with its line.
fn tokens(code: &str) -> Vec<(Token, usize)> {
    let chars: Vec<char> = code.chars().collect();
    let mut found = Vec::new();
    let mut line = 1;
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c == '\n' {
            line += 1;
            i += 1;
        } else if c.is_whitespace() {
            i += 1;
        } else if c.is_alphanumeric() || c == '_' {
            let start = i;
            while i < chars.len() && (chars[i].is_alphanumeric() || chars[i] == '_') {
                i += 1;
            }
            found.push((Token::Word(chars[start..i].iter().collect()), line));
        } else if c == ':' && chars.get(i + 1) == Some(&':') {
            found.push((Token::Path, line));
            i += 2;
        } else {
            found.push((Token::Punct(c), line));
            i += 1;
        }
    }
    found
}

// declarations

/// The modules that a lib.rs or mod.rs declares, in order, and the line of the first thing in it
/// that is no `pub mod NAME;` declaration.
fn declarations(path: &Path) -> Result<(Vec<String>, Option<usize>), String> {
    let text = fs::read_to_string(path).map_err(|error| format!("{}: cannot read: {}", path.display(), error))?;
    let code = code_of(&text).map_err(|message| format!("{}: {}", path.display(), message))?;
    let found = tokens(&code);
    let mut names = Vec::new();
    let mut stray = None;
    let mut rest = found.as_slice();
    while !rest.is_empty() {
        match rest {
            [(Token::Word(a), _), (Token::Word(b), _), (Token::Word(module), _), (Token::Punct(';'), _), tail @ ..]
                if a == "pub" && b == "mod" =>
            {
                if names.contains(module) {
                    return Err(format!("{}: module {} is declared twice", path.display(), module));
                }
                names.push(module.clone());
                rest = tail;
            }
            [(_, line), tail @ ..] => {
                stray = stray.or(Some(*line));
                rest = tail;
            }
            [] => unreachable!(),
        }
    }
    if names.is_empty() {
        return Err(format!("{}: declares no module", path.display()));
    }
    Ok((names, stray))
}

fn holds_more(path: &Path, line: usize) -> String {
    format!("{}:{}: holds something other than `pub mod` declarations", path.display(), line)
}

fn read_tree(root: &Path) -> Result<Tree, Vec<String>> {
    let mut tree = Tree { root: root.to_path_buf(), order: BTreeMap::new(), files: BTreeMap::new(), notes: Vec::new() };
    let mut errors = Vec::new();
    let mut folders = vec![(Vec::new(), root.join("lib.rs"))];
    while let Some((parent, declaring)) = folders.pop() {
        let names = match declarations(&declaring) {
            Ok((names, None)) => names,
            Ok((_, Some(line))) if parent.is_empty() => {
                errors.push(holds_more(&declaring, line));
                continue;
            }
            // a mod.rs with items is checked as a file of its own as well
            Ok((names, Some(line))) => {
                tree.notes.push(holds_more(&declaring, line));
                tree.files.insert(parent.clone(), declaring.clone());
                names
            }
            Err(message) => {
                errors.push(message);
                continue;
            }
        };
        let folder = declaring.parent().expect("a file has a folder").to_path_buf();
        for (place, module) in names.iter().enumerate() {
            let mut path: Module = parent.clone();
            path.push(module.clone());
            tree.order.insert(path.clone(), place);
            let file = folder.join(format!("{module}.rs"));
            let nested = folder.join(module).join("mod.rs");
            match (file.is_file(), nested.is_file()) {
                (true, false) => {
                    tree.files.insert(path, file);
                }
                (false, true) => folders.push((path, nested)),
                (true, true) => {
                    errors.push(format!("{}: module {} has both a file and a folder", declaring.display(), module))
                }
                (false, false) => errors.push(format!("{}: module {} has no file", declaring.display(), module)),
            }
        }
    }

    // every file of src/ must be declared, apart from the binary
    let mut known: BTreeSet<PathBuf> = tree.files.values().cloned().collect();
    known.insert(root.join("lib.rs"));
    known.insert(root.join("main.rs"));
    for module in tree.order.keys() {
        known.insert(root.join(module.join("/")).join("mod.rs"));
    }
    for file in rust_files(root) {
        if !known.contains(&file) {
            errors.push(format!("{}: no module declares this file", file.display()));
        }
    }
    if errors.is_empty() {
        Ok(tree)
    } else {
        errors.sort();
        Err(errors)
    }
}

fn rust_files(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    let Ok(entries) = fs::read_dir(folder) else { return found };
    for entry in entries.flatten() {
        let path = entry.path();
        if path.is_dir() {
            found.extend(rust_files(&path));
        } else if path.extension().is_some_and(|extension| extension == "rs") {
            found.push(path);
        }
    }
    found.sort();
    found
}

// imports

/// One use of another module: the path as written (from `crate`, `self` or `super`) and its line.
struct Reference {
    segments: Vec<String>,
    line: usize,
    /// inline modules around the reference, so that `super` inside `mod tests` is the file itself
    depth: usize,
}

/// Every path that starts at `crate`, `self` or `super`, with `use` trees spread into whole paths,
/// and the names that `use` lines bind to modules.
fn references(code: &str) -> (Vec<Reference>, Vec<(String, Reference)>) {
    let found = tokens(code);
    let mut paths = Vec::new();
    let mut aliases = Vec::new();
    let mut depth_stack: Vec<bool> = Vec::new();
    let mut depth = 0;
    let mut i = 0;
    while i < found.len() {
        let (token, line) = &found[i];
        match token {
            Token::Punct('{') => {
                let inline = i >= 2
                    && matches!(&found[i - 2].0, Token::Word(word) if word == "mod")
                    && matches!(&found[i - 1].0, Token::Word(_));
                depth_stack.push(inline);
                if inline {
                    depth += 1;
                }
                i += 1;
            }
            Token::Punct('}') => {
                if depth_stack.pop() == Some(true) {
                    depth -= 1;
                }
                i += 1;
            }
            Token::Word(word) if word == "use" => {
                let end = found[i..]
                    .iter()
                    .position(|(token, _)| *token == Token::Punct(';'))
                    .map_or(found.len(), |end| i + end);
                let mut trees = Vec::new();
                spread(&found[i + 1..end], Vec::new(), &mut trees);
                for (segments, alias) in trees {
                    let reference = Reference { segments, line: *line, depth };
                    match alias {
                        Some(alias) => aliases.push((alias, reference)),
                        None => paths.push(reference),
                    }
                }
                i = end + 1;
            }
            Token::Word(word)
                if (word == "crate" || word == "self" || word == "super")
                    && found.get(i + 1).is_some_and(|(token, _)| *token == Token::Path)
                    && !(i > 0 && found[i - 1].0 == Token::Path) =>
            {
                let mut segments = vec![word.clone()];
                let mut j = i + 1;
                while found.get(j).is_some_and(|(token, _)| *token == Token::Path) {
                    match found.get(j + 1) {
                        Some((Token::Word(next), _)) => {
                            segments.push(next.clone());
                            j += 2;
                        }
                        _ => break,
                    }
                }
                paths.push(Reference { segments, line: *line, depth });
                i = j;
            }
            _ => i += 1,
        }
    }
    (paths, aliases)
}

/// Whole paths of a `use` tree. A path that a name is bound to (the last segment, `self` or
/// `as`) comes with that name, so that later code through the name can be followed.
fn spread(tokens: &[(Token, usize)], prefix: Vec<String>, out: &mut Vec<(Vec<String>, Option<String>)>) {
    let mut path = prefix;
    let mut i = 0;
    while i < tokens.len() {
        match &tokens[i].0 {
            Token::Word(word) if word == "as" => {
                if let Some((Token::Word(alias), _)) = tokens.get(i + 1) {
                    out.push((path.clone(), Some(alias.clone())));
                }
                return;
            }
            Token::Word(word) if word == "self" && !path.is_empty() => {
                let bound = path.last().cloned();
                out.push((path.clone(), bound));
                i += 1;
            }
            Token::Word(word) => {
                path.push(word.clone());
                i += 1;
            }
            Token::Path => i += 1,
            Token::Punct('*') => {
                out.push((path.clone(), None));
                return;
            }
            Token::Punct('{') => {
                // split the group at its top-level commas
                let mut level = 0;
                let mut start = i + 1;
                for j in i + 1..tokens.len() {
                    match tokens[j].0 {
                        Token::Punct('{') => level += 1,
                        Token::Punct('}') if level > 0 => level -= 1,
                        Token::Punct('}') | Token::Punct(',') if level == 0 => {
                            if j > start {
                                spread(&tokens[start..j], path.clone(), out);
                            }
                            start = j + 1;
                            if tokens[j].0 == Token::Punct('}') {
                                break;
                            }
                        }
                        _ => {}
                    }
                }
                return;
            }
            _ => i += 1,
        }
    }
    if !path.is_empty() {
        let bound = path.last().cloned();
        out.push((path, bound));
    }
}

impl Tree {
    /// The deepest declared module that a path names, seen from `file`; none for a path outside the crate.
    fn resolve(&self, file: &[String], reference: &Reference) -> Option<Module> {
        let mut segments = reference.segments.iter().peekable();
        let mut base: Module = match segments.peek().map(|word| word.as_str()) {
            Some("crate") => {
                segments.next();
                Vec::new()
            }
            Some("self") | Some("super") => {
                let mut depth = reference.depth;
                let mut base = file.to_vec();
                if segments.peek().map(|word| word.as_str()) == Some("self") {
                    segments.next();
                }
                while segments.peek().map(|word| word.as_str()) == Some("super") {
                    segments.next();
                    if depth > 0 {
                        depth -= 1;
                    } else {
                        base.pop()?;
                    }
                }
                if depth > 0 {
                    // inside an inline module of the file, whatever follows is the file's own
                    return Some(file.to_vec());
                }
                base
            }
            _ => return None,
        };
        for segment in segments {
            let mut deeper = base.clone();
            deeper.push(segment.clone());
            if self.order.contains_key(&deeper) {
                base = deeper;
            } else {
                break;
            }
        }
        Some(base)
    }

    fn file_name(&self, module: &[String]) -> String {
        match self.files.get(module) {
            Some(file) => {
                file.strip_prefix(self.root.parent().unwrap_or(&self.root)).unwrap_or(file).display().to_string()
            }
            None => name(module),
        }
    }
}

/// Upward imports and cycles of the tree under `root` (a src/ folder), one line each; none for a
/// tree in data-flow order.
fn check(root: &Path) -> Result<Vec<String>, Vec<String>> {
    let tree = read_tree(root)?;
    let mut problems: Vec<(String, usize, String)> = Vec::new();
    let mut edges: BTreeMap<Module, BTreeMap<Module, usize>> = BTreeMap::new();

    for (module, file) in &tree.files {
        let text =
            fs::read_to_string(file).map_err(|error| vec![format!("{}: cannot read: {}", file.display(), error)])?;
        let code = code_of(&text).map_err(|message| vec![format!("{}: {}", file.display(), message)])?;
        let (paths, aliases) = references(&code);
        for (name, line) in foreign_impls(&code) {
            problems.push((
                tree.file_name(module),
                line,
                format!("impl {name} adds methods to a type that another file declares"),
            ));
        }

        // names bound to modules by `use`, followed where code goes on through them
        let mut bound: BTreeMap<String, Module> = BTreeMap::new();
        if file.ends_with("mod.rs") {
            for child in tree.order.keys().filter(|child| child.len() == module.len() + 1 && child.starts_with(module))
            {
                bound.insert(child[module.len()].clone(), child.clone());
            }
        }
        for (alias, reference) in &aliases {
            if let Some(target) = tree.resolve(module, reference) {
                if reference.segments.last().is_some_and(|last| target.last() == Some(last))
                    || reference.segments.last().map(String::as_str) == Some("self")
                {
                    bound.insert(alias.clone(), target);
                }
            }
        }
        let mut targets: Vec<(Module, usize)> = Vec::new();
        for reference in paths.iter().chain(aliases.iter().map(|(_, reference)| reference)) {
            if let Some(target) = tree.resolve(module, reference) {
                targets.push((target, reference.line));
            }
        }
        let found = tokens(&code);
        for (i, (token, line)) in found.iter().enumerate() {
            let Token::Word(word) = token else { continue };
            let Some(start) = bound.get(word) else { continue };
            if i > 0 && found[i - 1].0 == Token::Path {
                continue;
            }
            let mut target = start.clone();
            let mut j = i + 1;
            while found.get(j).is_some_and(|(token, _)| *token == Token::Path) {
                let Some((Token::Word(next), _)) = found.get(j + 1) else { break };
                let mut deeper = target.clone();
                deeper.push(next.clone());
                if !tree.order.contains_key(&deeper) {
                    break;
                }
                target = deeper;
                j += 2;
            }
            targets.push((target, *line));
        }

        // each imported module once, at its first line
        targets.sort_by_key(|(_, line)| *line);
        let mut seen = BTreeSet::new();
        for (target, line) in targets {
            if target.is_empty() || target == *module || !seen.insert(target.clone()) {
                continue;
            }
            if tree.files.contains_key(&target) {
                edges.entry(module.clone()).or_default().entry(target.clone()).or_insert(line);
            }
            // a mod.rs and the modules it declares are tied only through cycles
            if module.starts_with(&target) || target.starts_with(module) {
                continue;
            }
            let split = module.iter().zip(&target).take_while(|(a, b)| a == b).count();
            let own = &module[..=split];
            let other = &target[..=split];
            if tree.order[other] > tree.order[own] {
                problems.push((
                    tree.file_name(module),
                    line,
                    format!("{} imports {}, which is declared after {}", name(module), name(&target), name(own)),
                ));
            }
        }
    }

    let mut lines: Vec<String> = tree.notes.clone();
    for (path, group) in cycles(&edges) {
        let mut names: Vec<String> = path.iter().map(|module| tree.file_name(module)).collect();
        names.push(names[0].clone());
        let mut line = format!("cycle: {}", names.join(" -> "));
        let others: Vec<String> =
            group.iter().filter(|module| !path.contains(module)).map(|module| tree.file_name(module)).collect();
        if !others.is_empty() {
            line.push_str(&format!(" (its group also holds {})", others.join(", ")));
        }
        lines.push(line);
    }
    problems.sort();
    lines.extend(problems.into_iter().map(|(file, line, text)| format!("{file}:{line}: {text}")));
    Ok(lines)
}

/// Inherent impl blocks whose type the file does not declare. Such a block adds methods to a type
/// of another file without any path naming that file, so the import it stands for is invisible.
fn foreign_impls(code: &str) -> Vec<(String, usize)> {
    let found = tokens(code);
    let word = |i: usize| match found.get(i) {
        Some((Token::Word(word), _)) => Some(word.as_str()),
        _ => None,
    };
    let declared: BTreeSet<&str> = (0..found.len())
        .filter(|&i| matches!(word(i), Some("struct" | "enum" | "union" | "trait" | "type")))
        .filter_map(|i| word(i + 1))
        .collect();
    let mut foreign = Vec::new();
    for i in 0..found.len() {
        // an item, not `impl Trait` in the place of a type
        let item =
            i == 0 || matches!(found[i - 1].0, Token::Punct('}' | ';' | ']' | '{')) || word(i - 1) == Some("unsafe");
        if word(i) != Some("impl") || !item {
            continue;
        }
        // the words up to the block, skipping generic parameters
        let mut depth = 0;
        let mut words = Vec::new();
        let mut j = i + 1;
        while let Some((token, _)) = found.get(j) {
            match token {
                Token::Punct('<') => depth += 1,
                Token::Punct('>') => depth -= 1,
                Token::Punct('{') | Token::Punct(';') if depth == 0 => break,
                Token::Word(word) if depth == 0 => words.push(word.as_str()),
                _ => {}
            }
            j += 1;
        }
        if words.contains(&"for") || words.contains(&"where") {
            continue;
        }
        if let Some(name) = words.last() {
            if !declared.contains(name) {
                foreign.push((name.to_string(), found[i].1));
            }
        }
    }
    foreign
}

/// One loop through each group of files that import each other, directly or round a loop, with the group.
fn cycles(edges: &BTreeMap<Module, BTreeMap<Module, usize>>) -> Vec<(Vec<Module>, BTreeSet<Module>)> {
    let reaches = |from: &Module| {
        let mut seen = BTreeSet::new();
        let mut stack = vec![from.clone()];
        while let Some(node) = stack.pop() {
            for next in edges.get(&node).map(|targets| targets.keys()).into_iter().flatten() {
                if seen.insert(next.clone()) {
                    stack.push(next.clone());
                }
            }
        }
        seen
    };
    let mut done: BTreeSet<Module> = BTreeSet::new();
    let mut found = Vec::new();
    for start in edges.keys() {
        if done.contains(start) || !reaches(start).contains(start) {
            continue;
        }
        // the group is every file that the start reaches and that reaches it back
        let group: BTreeSet<Module> =
            reaches(start).into_iter().filter(|other| reaches(other).contains(start)).collect();
        done.extend(group.iter().cloned());

        // shortest loop from the start back to itself, inside the group
        let mut previous: BTreeMap<Module, Module> = BTreeMap::new();
        let mut queue = std::collections::VecDeque::from([start.clone()]);
        'search: while let Some(node) = queue.pop_front() {
            for next in edges[&node].keys().filter(|next| group.contains(*next)) {
                if next == start {
                    let mut path = vec![node.clone()];
                    while let Some(before) = previous.get(path.last().unwrap()) {
                        path.push(before.clone());
                    }
                    path.reverse();
                    found.push((path, group.clone()));
                    break 'search;
                }
                if !previous.contains_key(next) && next != start {
                    previous.insert(next.clone(), node.clone());
                    queue.push_back(next.clone());
                }
            }
        }
    }
    found
}

// tests

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/layers").join(name)
}

fn problems(name: &str) -> Vec<String> {
    check(&case(name)).unwrap_or_else(|errors| panic!("{name} was not checked:\n{}", errors.join("\n")))
}

fn refused(name: &str) -> String {
    match check(&case(name)) {
        Ok(problems) => panic!("{name} was checked: {problems:?}"),
        Err(errors) => errors.join("\n"),
    }
}

#[test]
fn the_crate_is_in_data_flow_order() {
    let src = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    match check(&src) {
        Ok(problems) => assert!(problems.is_empty(), "{} layering problems:\n{}", problems.len(), problems.join("\n")),
        Err(errors) => panic!("src/ cannot be checked:\n{}", errors.join("\n")),
    }
}

#[test]
fn a_clean_tree_passes() {
    assert_eq!(problems("clean"), Vec::<String>::new());
}

#[test]
fn an_upward_import_fails_in_use_lines_code_and_tests() {
    let found = problems("upward");
    for (line, target) in [(1, "late::stage::part"), (4, "late::other"), (13, "late::stage")] {
        let wanted = format!("upward/early.rs:{line}: early imports {target}, which is declared after early");
        assert!(found.contains(&wanted), "{wanted} is not among {found:#?}");
    }
    assert_eq!(found.len(), 3, "{found:#?}");
}

#[test]
fn an_upward_import_inside_a_stage_fails() {
    let found = problems("within");
    assert_eq!(
        found,
        ["within/stage/first.rs:1: stage::first imports stage::second, which is declared after stage::first"]
    );
}

#[test]
fn a_two_file_cycle_fails() {
    let found = problems("cycle");
    assert!(
        found.contains(&"cycle: cycle/stage/one.rs -> cycle/stage/two.rs -> cycle/stage/one.rs".to_string()),
        "{found:#?}"
    );
    assert_eq!(found.iter().filter(|line| line.contains("declared after")).count(), 1, "{found:#?}");
}

#[test]
fn a_three_file_loop_fails() {
    let found = problems("loop");
    assert!(
        found.contains(&"cycle: loop/stage/a.rs -> loop/stage/c.rs -> loop/stage/b.rs -> loop/stage/a.rs".to_string()),
        "{found:#?}"
    );
    assert_eq!(found.len(), 2, "{found:#?}");
}

#[test]
fn a_mod_rs_with_an_item_fails() {
    let found = problems("item");
    assert_eq!(found.len(), 1, "{found:#?}");
    assert!(found[0].ends_with("item/stage/mod.rs:3: holds something other than `pub mod` declarations"), "{found:#?}");
}

#[test]
fn a_garbled_or_missing_lib_rs_fails() {
    let error = refused("garbled");
    assert!(error.contains("lib.rs:2: holds something other than"), "{error}");
    let error = refused("missing");
    assert!(error.contains("lib.rs: cannot read"), "{error}");
    let error = refused("undeclared");
    assert!(error.contains("spare.rs: no module declares this file"), "{error}");
}

#[test]
fn comments_and_strings_are_not_code() {
    let code = code_of("let a = \"crate::x\"; // crate::y\n/* crate::z /* nested */ */ let b = 'c'; let r = r#\"crate::w\"#; fn f<'a>() {}").unwrap();
    assert!(!code.contains("crate"), "{code}");
    assert!(code.contains("fn f<'a>()"), "{code}");
    assert_eq!(code.lines().count(), 2);
    assert!(code_of("/* open").is_err());
    assert!(code_of("\"open").is_err());
}

#[test]
fn an_inherent_impl_of_another_files_type_fails() {
    let code = code_of(
        "struct Own;\nimpl Own {}\nimpl<T: Clone> Wrapper<T> {}\nimpl Display for Own {}\nimpl Table {\n}\nimpl<T> From<T> for Own where T: Copy {}\nfn f(g: impl Fn(u8) -> u8) -> impl Iterator<Item = u8> {}\n",
    )
    .unwrap();
    assert_eq!(foreign_impls(&code), [("Wrapper".to_string(), 3), ("Table".to_string(), 5)]);
}

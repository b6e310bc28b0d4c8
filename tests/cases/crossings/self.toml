include = "tests/cases/crossings/self.toml"
